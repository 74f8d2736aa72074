bench = "comparator"
tolerance = {delay_rise_ns = 0.01, delay_fall_ns = 0.01, delay_pct = "0.01%", t_ramp_us = 0.0001, offset_mv = 0.001, hysteresis_uv = 1, i_comp_na = 0.01}

# V1 ramps at 10 mV/us from the opening of S5 (1.0025 us) and holds 0.2 V from 22.02 us, while V2 holds
# 0.2 V and ramps in turn from the opening of S6 (22.0425 us). In dc COMP trips sharply at INP - V2 = offset,
# and in the transient it switches a chosen delay after the ramp crosses that trip point.
# A dc sweep sets time to its sweep value, so COMP takes its transient waveform from a source that rises at 0.5 us.
stimulus = """
.param vdd=1.2
.param rise_at={1.0025u + (0.2 + offset) / 1e4 + delay_rise}
.param fall_at={22.0425u + (0.2 - offset) / 1e4 + delay_fall}
vdd vdd 0 {vdd}
vdut vdd vdd_dut 0
iload vdd_dut 0 80n
vg5 g5 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.005u 0 22.02u 0 22.025u {vdd})
vg6 g6 0 dc {vdd} pwl(0 {vdd} 22.04u {vdd} 22.045u 0)
vv1 v1 0 dc 0 pwl(0 0 1.0025u 0 22u 0.209975 22.02u 0.209975 22.025u 0.2)
vv2 v2 0 dc 0.2 pwl(0 0.2 22.02u 0.2 22.025u 0 22.0425u 0 50u 0.279575)
vtrip inp v1 0
vwave wave 0 pwl(0 0 {rise_at - 2.5n} 0 {rise_at + 2.5n} {vdd} {fall_at - 2.5n} {vdd} {fall_at + 2.5n} 0)
vtransient transient 0 dc 0 pwl(0 0 0.5u 0 0.505u 1)
bcomp comp 0 v = v(transient) > 0.5 ? v(wave) : v(vdd) / 2 * (1 + tanh((v(inp) - v(v2) - offset) / 100u))
"""

[[case]]
name = "rise_slower"
about = "no offset, COMP rises 150 ns and falls 80 ns after the trip point, so the rise sets delay_pct"
stimulus = ".param offset=0 delay_rise=150n delay_fall=80n"
expect = {delay_rise_ns = 150.0, delay_fall_ns = 80.0, t_ramp_us = 20.0, delay_pct = 0.75, offset_mv = 0.0, hysteresis_uv = 0.0, i_comp_na = 80.0}

[[case]]
name = "fall_slower"
about = "no offset, COMP rises 80 ns and falls 150 ns after the trip point, so the fall sets delay_pct"
stimulus = ".param offset=0 delay_rise=80n delay_fall=150n"
expect = {delay_rise_ns = 80.0, delay_fall_ns = 150.0, t_ramp_us = 20.0, delay_pct = 0.75}

[[case]]
name = "negative_offset"
about = """-1.5 mV offset, so COMP trips 150 ns before V1 meets V2 in phase A. The rise lags the trip point by 200 ns,
which would read 50 ns measured from V1 = V2."""
stimulus = ".param offset=-1.5m delay_rise=200n delay_fall=60n"
expect = {offset_mv = -1.5, delay_rise_ns = 200.0, delay_fall_ns = 60.0, t_ramp_us = 19.85, delay_pct = 1.007557}

[[case]]
name = "positive_offset"
about = """+1.5 mV offset, so COMP trips 150 ns before V2 meets V1 in phase B. The fall lags the trip point by 200 ns,
which would read 50 ns measured from V1 = V2."""
stimulus = ".param offset=1.5m delay_rise=60n delay_fall=200n"
expect = {offset_mv = 1.5, delay_rise_ns = 60.0, delay_fall_ns = 200.0, t_ramp_us = 20.15, delay_pct = 0.992556}

[[case]]
name = "no_rise"
about = "COMP never rises in the transient, though it trips in dc"
stimulus = ".param offset=0 delay_rise=30u delay_fall=30u"
fails = true
figures = ["delay_rise_ns", "delay_pct"]
shows = "t_out_a.*failed"

[[case]]
name = "no_fall"
about = "COMP rises 80 ns after the trip point in phase A and never falls in phase B"
stimulus = ".param offset=0 delay_rise=80n delay_fall=10u"
fails = true
figures = ["delay_fall_ns", "delay_pct"]
shows = "t_out_b.*failed"
