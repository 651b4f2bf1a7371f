from dataclasses import dataclass

# buffer ladder, weakest first: (subcircuit, instances in parallel)
LADDER = (("sg13g2_buf_1", 1), ("sg13g2_buf_2", 1), ("sg13g2_buf_4", 1), ("sg13g2_buf_8", 1),
          ("sg13g2_buf_16", 1), ("sg13g2_buf_16", 2), ("sg13g2_buf_16", 4))
MAX_CALIBRATION_RUNS = 12
SIDE_RUNG = 1                   # bare sg13g2_buf_2 on every pin that a run does not calibrate
SLEW_TOLERANCE = 0.01
SLEW_TOLERANCE_S = 0.5e-12
BUFFER_CELLS = sorted({name for name, _ in LADDER})


@dataclass
class Driver:
    rung: int
    cs: float

    @property
    def subckt(self):
        return LADDER[self.rung][0]

    @property
    def count(self):
        return LADDER[self.rung][1]

    @property
    def pre(self):
        """Pre-drivers between the ideal source and the rung, so that a strong rung sees a real edge."""
        if self.rung <= 2:
            return []
        if self.rung <= 4:
            return ["sg13g2_buf_4"]
        return ["sg13g2_buf_4", "sg13g2_buf_16"]


def tolerance(target):
    return max(SLEW_TOLERANCE * target, SLEW_TOLERANCE_S)


def within(slew, target):
    return abs(slew - target) <= tolerance(target)
