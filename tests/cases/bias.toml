bench = "bias"
tolerance = 0.01

# EN rises at 5 us (crossing half its swing at 5.0025 us), and the supply carries a steady 80 nA.
# The deck sets no supply of its own, and the mirrored current is forced through vsense.
stimulus = """
.param vdd=1.2
vdd vdd 0 {vdd}
iload vdd 0 80n
ven en 0 pwl(0 0 5u 0 5.005u {vdd})
vsense sense 0 0
"""

[[case]]
name = "ramp"
about = "45 nA at 15 us, then a ramp to 50 nA at 45 us, so within 1% (49.5 nA) from 42 us"
stimulus = "iref 0 sense pwl(0 0 5u 0 15u 45n 45u 50n)"
expect = {settle_us = 36.9975, i_final_na = 50.0, ivdd_na = 80.0}

[[case]]
name = "overshoot"
about = "52 nA at 20 us, then down to 50 nA at 60 us, so within 1% from 50 us, after an earlier pass through the band"
stimulus = "iref 0 sense pwl(0 0 5u 0 20u 52n 60u 50n)"
expect = {settle_us = 44.9975, i_final_na = 50.0}

[[case]]
name = "undershoot"
about = "44 nA at 30 us, then up to 50 nA at 90 us, so within 1% from 85 us"
stimulus = "iref 0 sense pwl(0 0 5u 0 10u 50n 30u 44n 90u 50n)"
expect = {settle_us = 79.9975, i_final_na = 50.0}

[[case]]
name = "no_current"
about = "no current ever flows, so the run's length after enable (195 us) stands as the settling time"
stimulus = "iref 0 sense 0"
expect = {settle_us = 194.9975, i_final_na = 0.0}

[[case]]
name = "reversed_current"
about = "50 nA flows the wrong way through vsense, which is no reference current, so the run's length after enable stands"
stimulus = "iref sense 0 pwl(0 0 5u 0 15u 50n)"
expect = {settle_us = 194.9975}

[[case]]
name = "still_moving"
about = "the current still rises by 2 nA in the last 20 us, so the run's length after enable stands"
stimulus = "iref 0 sense pwl(0 0 5u 0 15u 40n 200u 50n)"
expect = {settle_us = 194.9975}

[[case]]
name = "leak_only"
about = "only 2 nA flows, a leak rather than a reference, so the run's length after enable stands"
stimulus = "iref 0 sense pwl(0 0 5u 0 15u 2n)"
expect = {settle_us = 194.9975, i_final_na = 2.0}

[[case]]
name = "flowing_before_enable"
about = "the full 50 nA flows from the start, so no settling edge follows EN"
stimulus = "iref 0 sense 50n"
fails = true
figures = ["settle_us"]
shows = "t_settled.*failed"
