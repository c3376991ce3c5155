# ---------------------------------------------------------------------------
# monitor.py    reference reset monitor on cell codes
# ---------------------------------------------------------------------------
CODES = 256
FULL_SCALE_MV = 1500.0


def threshold_code(millivolts):
    return int(millivolts * CODES / FULL_SCALE_MV + 0.5)


def por_code(por_sel):
    return threshold_code(700 + 20 * por_sel)


def bor_code(bor_sel):
    return threshold_code(880 + 30 * bor_sel)


class Monitor:
    """The reset monitor's rules, one cell code at a time.

    The first code after reset only loads the straps. armed is set while
    released, by N consecutive codes at or above the BOR code.
    """

    def __init__(self, por, bor, count):
        self.por, self.bor, self.count = por, bor, count
        self.loaded = False
        self.released = False
        self.armed = False
        self.run = 0
        self.arming = 0

    def thresholds(self):
        if self.armed:
            return max(self.por, self.bor + 1), self.bor
        return self.por, self.por - 1

    def step(self, code, channel=0):
        if not self.loaded:
            self.loaded = True
            return self.released
        if channel != 0:
            return self.released

        was_armed = self.armed
        if self.released and code >= self.bor:
            self.arming = min(self.arming + 1, self.count)
            self.armed = self.armed or self.arming >= self.count
        else:
            self.arming = 0
        if self.armed != was_armed:
            self.run = 0

        release_at, assert_below = self.thresholds()
        toward = code < assert_below if self.released else code >= release_at
        self.run = self.run + 1 if toward else 0
        if self.run >= self.count:
            self.released = not self.released
            self.run = 0
        return self.released
