TAPS = {0b00: 0b0011, 0b01: 0b0111, 0b10: 0b0001}
TARGETS = {0b00: 0, 0b01: 64, 0b10: -64}
RESET_CYCLES = 4
WAIT_CYCLES = 12
SUM_CYCLES = 128
WINDOW = 2


class TmCtrl:
    """Cycle model of the test-mode controller, stepped once per rising clock edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.enable_sync = [0, 0]
        self.select_sync = [0, 0]
        self.enable_seen = 0
        self.state = "idle"
        self.count = 0
        self.total = 0
        self.target = 0
        self.tp = 0b0011
        self.int_rst = 1
        self.done = 0
        self.passed = 0
        self.fail = 0

    def outputs(self):
        return {"tp": self.tp, "int_rst": self.int_rst, "done": self.done, "pass": self.passed, "fail": self.fail}

    def step(self, tm_en, tm_sel, dp, dn):
        enabled = self.enable_sync[1]
        start = enabled and not self.enable_seen
        select = self.select_sync[1]
        both = dp and dn

        if not enabled:
            self.state, self.count, self.total = "idle", 0, 0
            self.tp, self.int_rst, self.done, self.passed, self.fail = 0b0011, 0, 0, 0, 0
        elif start:
            self.count, self.total, self.done, self.passed, self.fail = 0, 0, 0, 0, 0
            if select in TAPS:
                self.tp, self.target, self.state, self.int_rst = TAPS[select], TARGETS[select], "reset", 1
            else:
                self.tp, self.target, self.state, self.int_rst = 0b0011, 0, "finish", 0
                self.done, self.fail = 1, 1
        elif self.state == "reset":
            if self.count == RESET_CYCLES - 1:
                self.int_rst, self.count, self.state = 0, 0, "wait"
            else:
                self.count += 1
        elif self.state == "wait":
            if both:
                self.state, self.done, self.fail = "finish", 1, 1
            elif self.count == WAIT_CYCLES - 1:
                self.count, self.state = 0, "sum"
            else:
                self.count += 1
        elif self.state == "sum":
            if both:
                self.state, self.done, self.fail = "finish", 1, 1
            else:
                self.total += int(dp) - int(dn)
                if self.count == SUM_CYCLES - 1:
                    self.state = "finish"
                else:
                    self.count += 1
        elif self.state == "finish":
            if not self.done:
                inside = abs(self.total - self.target) <= WINDOW
                self.done, self.passed, self.fail = 1, int(inside), int(not inside)

        self.enable_seen = enabled
        self.enable_sync = [tm_en, self.enable_sync[0]]
        self.select_sync = [tm_sel, self.select_sync[0]]
