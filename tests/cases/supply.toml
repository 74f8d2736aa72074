bench = "supply"
tolerance = {span_pct = 0.002, period_us = "0.005%"}

# A raised cosine on CLK crosses VDD/2 once a period each way, at a frequency of 33.333 kHz
# times a factor chosen by the supply of the run (1.08, 1.2 or 1.32 V).
stimulus = """
vdd vdd 0 {vdd}
bclk clk 0 v = v(vdd) / 2 * (1 - cos(2 * pi * time / 30u * (v(vdd) < 1.14 ? {f108} : v(vdd) < 1.26 ? {f120} : {f132})))
"""

[[case]]
name = "fast_low"
about = "frequency +0.3% at 1.08 V and -0.2% at 1.32 V"
stimulus = ".param f108=1.003 f120=1 f132=0.998"
expect = {span_pct = 0.501, period_us = [29.91027, 30.0, 30.06012]}

[[case]]
name = "fast_high"
about = "frequency -0.2% at 1.08 V and +0.3% at 1.32 V"
stimulus = ".param f108=0.998 f120=1 f132=1.003"
expect = {span_pct = 0.501, period_us = [30.06012, 30.0, 29.91027]}

[[case]]
name = "slow_middle"
about = "frequency +0.1% at 1.08 V, -0.4% at 1.2 V, +0.2% at 1.32 V"
stimulus = ".param f108=1.001 f120=0.996 f132=1.002"
expect = {span_pct = 0.6024, period_us = [29.97003, 30.12048, 29.94012]}

[[case]]
name = "stopped_high"
about = "CLK never rises at 1.32 V"
stimulus = ".param f108=1.003 f120=1 f132=0"
fails = true
figures = ["span_pct"]
shows = "rise4.*failed"
