# ---------------------------------------------------------------------------
# sicora/cells.py   Kit standard-cell delays for the logic bridges
# ---------------------------------------------------------------------------
from . import spice


def clock_to_q(setup: spice.Setup) -> dict:
    """Clock-to-output delays of the kit flop at the setup's corner, in seconds."""
    half = setup.corner["vdd"] / 2
    deck = f"""* kit flop clock to output
{setup.header}
.include {spice.STDCELL_SPICE}
vdd  vdd 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} 2n 100p 100p 4.1667n 8.3333n)
vd   d   0 pulse(0 {{vdd}} 1n 100p 100p 8.3333n 16.6667n)
vrst rb  0 {{vdd}}
xff  q clk d rb vdd 0 sg13g2_dfrbpq_1
xld  y q vdd 0 sg13g2_buf_1
cwire q 0 3f
.tran 5p 20n
.control
set num_threads=1
run
meas tran tq_rise trig v(clk) val={half} rise=1 targ v(q) val={half} rise=1
meas tran tq_fall trig v(clk) val={half} rise=2 targ v(q) val={half} fall=1
echo "clock_to_q_rise = $&tq_rise"
echo "clock_to_q_fall = $&tq_fall"
.endc
.end
"""
    figures = spice.run(deck, "clock_to_q")
    result = {}
    for edge in ("rise", "fall"):
        value = figures.get(f"clock_to_q_{edge}")
        if value is None or not 10e-12 < value < 5e-9:
            raise spice.SimulationError(f"kit flop clock-to-output {edge} delay not measured: {value}")
        result[edge] = value
    return result
