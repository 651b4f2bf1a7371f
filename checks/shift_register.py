import sys

from checks.design_power import LOAD, TEXT as DESIGN_TEXT, Case, burst, check, quarter

LOADS = {f"q[{bit}]": LOAD for bit in range(4)}
CASES = [Case(f"shift register, {activity:g}", "shift4", activity, {"clk": 0.0}, streams=("d",),
              levels={"en": burst(32, 4)}, resets=("rst_n",), loads=LOADS, mapped=True) for activity in (0.25, 1.0)]
# OpenSTA gives each register's Q the activity of its D whatever the clock gate lets through, and the gated clock
# d(CLK) P(GATE) + d(GATE) P(CLK) transitions, as if GATE could move it while CLK is high
CASES += [Case(f"shift register, {activity:g}, enable low one cycle in four", "shift4", activity, {"clk": 0.0},
               streams=("d",), levels={"en": quarter()}, resets=("rst_n",), loads=LOADS, mapped=True,
               listed="mission:figure:gated_register_activity") for activity in (0.25, 1.0)]

TEXT = ("The 4-bit register of sg13g2_dfrbp_1 with asynchronous reset and an enable is mapped by Yosys onto our "
        "library (synth, clockgate onto sg13g2_lgcp_1, dfflibmap) and fed a data stream from a fixed seed at 0.25 and "
        "at 1 transition a cycle, its enable low for four cycles in one burst; the same with the enable low one "
        "cycle in four are listed misses (signoff/pending). " + DESIGN_TEXT)


def main(argv=None):
    return check("shift_register", CASES, "Shift register power against ngspice", TEXT, argv)


if __name__ == "__main__":
    sys.exit(main())
