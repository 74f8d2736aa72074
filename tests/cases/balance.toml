bench = "balance"
tolerance = 0.002

# V1 and V2 carry parasitics cp1 and cp2, and c1 and c2 hang behind 1 kOhm switches driven by S1 and S2, so the
# open state reads cp1 and cp2 and the ramp states read cp1 + c1 on V1 and cp2 + c2 on V2.
stimulus = """
.param vdd=1.2
vdd vdd 0 {vdd}
vh1 hold1 0 dc {level} ac 0
vh2 hold2 0 dc {level} ac 0
rh1 hold1 v1 1k
rh2 hold2 v2 1k
vs1 g1 0 0
vs2 g2 0 0
vs3 g3 0 0
vs4 g4 0 0
vs5 g5 0 0
vs6 g6 0 0
cp1 v1 0 {cp1}
cp2 v2 0 {cp2}
b1 v1 c1 i = v(v1, c1) * (v(g1) > 0.6 ? 1m : 1p)
b2 v2 c2 i = v(v2, c2) * (v(g2) > 0.6 ? 1m : 1p)
cc1 c1 0 {c1}
cc2 c2 0 {c2}
"""

[[case]]
name = "open_state_sets"
about = "0.3 fF more on V2 in every state, so open and ramp states both read 0.3 fF"
stimulus = """
vpbias pbias 0 0.7
vpbiasc pbiasc 0 0.7
.param cp1=10f cp2=10.3f c1=3.8p c2=3.8p
"""
expect = {c_open_v1_ff = 10.0, c_open_v2_ff = 10.3, c_ramp_v1_ff = 3810.0, c_ramp_v2_ff = 3810.3, open_ff = 0.3, ramp_ff = 0.3, balance_ff = 0.3}

[[case]]
name = "ramp_state_sets"
about = "equal nodes, C2 0.5 fF above C1, so only the ramp states differ and they set the figure"
stimulus = """
vpbias pbias 0 0.7
vpbiasc pbiasc 0 0.7
.param cp1=10f cp2=10f c1=3.8p c2=3.8005p
"""
expect = {c_open_v1_ff = 10.0, c_open_v2_ff = 10.0, c_ramp_v1_ff = 3810.0, c_ramp_v2_ff = 3810.5, open_ff = 0.0, ramp_ff = 0.5, balance_ff = 0.5}

[[case]]
name = "larger_on_v1"
about = "0.4 fF more on V1, partly offset by 0.2 fF more in C2, so the open state sets 0.4 fF"
stimulus = """
vpbias pbias 0 0.7
vpbiasc pbiasc 0 0.7
.param cp1=10.4f cp2=10f c1=3.8p c2=3.8002p
"""
expect = {open_ff = 0.4, ramp_ff = 0.2, balance_ff = 0.4}

[[case]]
name = "dead_reference"
about = "PBIAS sits at the supply, as in the reference's state with no current"
stimulus = """
vpbias pbias 0 {vdd}
vpbiasc pbiasc 0 {vdd}
.param cp1=10f cp2=10f c1=3.8p c2=3.8p
"""
fails = true
figures = ["balance_ff"]
shows = "bias reference did not start"
