bench = "comparator"
tolerance = {delay_rise_ns = 0.01, delay_fall_ns = 0.01, delay_pct = "0.01%", t_ramp_us = 0.0001, offset_mv = 0.001, hysteresis_uv = 1, i_timing_na = 0.01, pbiasc_kick_mv = 0.001}

# Until 124 us V1 follows the forcing path (vforce, swept in dc, plus vramp's slow 6 mV ramp up and down) and
# COMP trips sharply at V1 - V2 = offset. Then V1 ramps at 10 mV/us from the opening of S5 (127.0025 us) and holds
# from 149.52 us, while V2 holds 0.2 V and ramps in turn from the opening of S6 (149.5425 us), and COMP switches a
# chosen delay after each ramp crosses the trip point. A dc sweep sets time to its sweep value, so the switch to the
# ramps comes from a source whose dc value is 0. PBIASC sits at 0.85 V. A case can add a step at 70 us, before any
# window, a bump after the rising decision, a dip after the swap (S1 opens at 149.5025 us) and a rise after the
# falling decision.
stimulus = """
.param vdd=1.2
.param step=0 bump=0 dip=0 late=0
.param a_in={127.0025u + (0.2 + offset) / 1e4}
.param b_in={149.5425u + (0.2 - offset) / 1e4}
.param rise_at={a_in + delay_rise}
.param fall_at={b_in + delay_fall}
vdd vdd 0 {vdd}
vtiming vdd vdd_timing 0
iload vdd_timing 0 80n
vpbias pbias 0 0.7
vhold hold 0 dc 1 pwl(0 1 124u 1 124.005u 0)
vs1 s1 0 dc {vdd} pwl(0 {vdd} 149.5u {vdd} 149.505u 0)
vs5 s5 0 dc 0 pwl(0 0 124u 0 124.005u {vdd} 127u {vdd} 127.005u 0 149.52u 0 149.525u {vdd})
vs6 s6 0 dc {vdd} pwl(0 {vdd} 149.54u {vdd} 149.545u 0)
vforce force1 0 dc 0.2
vramp force force1 dc 0 pwl(0 0 2u 0 62u 6m 64u 6m 124u 0)
vv1 v1_ramp 0 dc 0 pwl(0 0 127.0025u 0 149.5u 0.224975 149.52u 0.224975 149.525u 0.2)
vv2 v2 0 dc 0.2 pwl(0 0.2 149.52u 0.2 149.525u 0 149.5425u 0 173u 0.234575)
vwave wave 0 pwl(0 0 {rise_at - 2.5n} 0 {rise_at + 2.5n} {vdd} {fall_at - 2.5n} {vdd} {fall_at + 2.5n} 0)
vlate ramps_on 0 dc 0 pwl(0 0 124u 0 124.005u 1)
bv1 v1 0 v = v(ramps_on) > 0.5 ? v(v1_ramp) : v(force)
bcomp comp 0 v = v(ramps_on) > 0.5 ? v(wave) : v(vdd) / 2 * (1 + tanh((v(v1) - v(v2) - offset) / 100u))
vpbiasc pbiasc 0 dc 0.85 pwl(0 0.85 70u 0.85 70.1u {0.85 + step} 75u {0.85 + step} 75.1u 0.85
+ {a_in + 0.5u} 0.85 {a_in + 0.8u} {0.85 + bump} {a_in + 1.5u} 0.85
+ 150u 0.85 150.5u {0.85 - dip} 151.5u 0.85
+ {b_in + 0.5u} 0.85 {b_in + 1u} {0.85 + late} {b_in + 2u} 0.85)
"""

[[case]]
name = "rise_slower"
about = "no offset, COMP rises 150 ns and falls 80 ns after the trip point, so the rise sets delay_pct"
stimulus = ".param offset=0 delay_rise=150n delay_fall=80n"
expect = {delay_rise_ns = 150.0, delay_fall_ns = 80.0, t_ramp_us = 20.0, delay_pct = 0.75, offset_mv = 0.0, hysteresis_uv = 0.0, i_timing_na = 80.0, pbiasc_kick_mv = 0.0}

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

[[case]]
name = "pbiasc_kick"
about = """PBIASC rises 1.5 mV after the rising decision and dips 2.5 mV after the swap, so the dip sets pbiasc_kick_mv.
A 5 mV step that has settled well before the first decision is left out."""
stimulus = ".param offset=0 delay_rise=80n delay_fall=80n step=5m bump=1.5m dip=2.5m"
expect = {pbiasc_kick_mv = 2.5, delay_rise_ns = 80.0, delay_fall_ns = 80.0}

[[case]]
name = "pbiasc_kick_late"
about = "PBIASC moves only after the falling decision, by 1 mV"
stimulus = ".param offset=1.5m delay_rise=60n delay_fall=200n late=1m"
expect = {pbiasc_kick_mv = 1.0}

[[case]]
name = "offset_alone"
about = "with transient=0 the bench prints the dc trip point alone, here a -2.5 mV offset, and no delay"
stimulus = """.param offset=-2.5m delay_rise=80n delay_fall=80n
.param transient=0"""
expect = {offset_mv = -2.5}
