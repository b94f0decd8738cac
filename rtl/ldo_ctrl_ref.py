"""Reference model of ldo_ctrl, one clock period at a time, written from its definition.

The register is an integer count of units on (the RTL is a shift register); the keeper keeps the
decisions themselves and the counted decisions of the window as lists (the RTL keeps counters).

One call of `cycle(rst_n, up, keep, init)` is one clock period, in this order:
  1. the rising edge, with the inputs of the previous period;
  2. the new period's RST_N, KEEP and INIT (RST_N = 0 resets the synchroniser and the keeper at
     once: asynchronous assertion);
  3. UP (any time before the falling edge);
  4. the falling edge, which captures UP.
It returns (therm, frac) as seen at the end of the period, as integers (bit k of therm is unit k).
"""

UNITS = 64      # thermometer units
WINDOW = 16     # decisions in a keeper window
ISO_STEP = 3    # isolated repeats in a window that step frac
HOLD_OFF = 16   # decisions after a step that are not counted
QUARTERS = 4    # frac steps mod 4: 0, 1, 2, 3 quarter units


class LdoCtrlRef:
    def __init__(self, rst_n, up, keep, init):
        # power-up: every flop at 0 (Verilator's start), which holds the synchroniser in reset
        self.sync = [0, 0]             # reset synchroniser; internal reset is active while sync[1] = 0
        self.count = 0                 # units on
        self.up_q = 0                  # UP captured on the falling edge
        self._keeper_reset()
        self.inputs = (rst_n, up, keep, init)
        self._apply(rst_n, up, keep, init)

    def _keeper_reset(self):
        self.hist = [0, 0, 0]          # before the first decision the history reads as a run of DOWN
        self.window = []               # isolated-repeat flags of the decisions counted in the window
        self.hold = 0                  # decisions left in the hold-off
        self.quarters = 0              # frac, in quarter units
        self.decisions = 0             # decisions since reset (for tests)
        self.steps = []                # the decisions (1 = first after reset) that stepped frac

    def _apply(self, rst_n, up, keep, init):
        self.inputs = (rst_n, up, keep, init)
        if not rst_n:                  # asynchronous assertion
            self.sync = [0, 0]
            self._keeper_reset()

    def _decide(self, d, keep):
        """One keeper decision d (1 = UP)."""
        h = self.hist
        h.append(d)
        del h[:-4]
        # isolated repeat: d[n-2] != d[n-1] == d[n] != d[n+1], with d[n+1] the new decision
        iso = h[0] != h[1] == h[2] != h[3]
        # slewing: the new decision is the third (or later) of equal decisions
        slew = h[1] == h[2] == h[3]
        counted = keep and not slew and self.hold == 0
        step = False
        if counted:
            self.window.append(iso)
            if sum(self.window) >= ISO_STEP:
                step = True
                self.window = []
            elif len(self.window) == WINDOW:
                self.window = []
        else:
            self.window = []           # slewing, hold-off or KEEP = 0 empties the window
        self.hold = HOLD_OFF if step else max(self.hold - 1, 0)
        self.decisions += 1
        if step:
            self.steps.append(self.decisions)
        if not keep:
            self.quarters = 0
        elif step:
            self.quarters = (self.quarters + 1) % QUARTERS
        return step

    def cycle(self, rst_n, up, keep, init):
        """One clock period; returns (therm, frac) at its end."""
        edge_rst_n, _, edge_keep, edge_init = self.inputs
        in_reset = self.sync[1] == 0
        # 1. rising edge
        if in_reset:
            self.count = min(edge_init, UNITS)
        else:
            d = self.up_q
            self.count = min(self.count + 1, UNITS) if d else max(self.count - 1, 0)
            self._decide(d, edge_keep)
        if edge_rst_n:
            self.sync = [1, self.sync[0]]
        # 2., 3. the new period's inputs
        self._apply(rst_n, up, keep, init)
        # 4. falling edge
        self.up_q = up
        return self.therm(), self.frac()

    def therm(self):
        return (1 << self.count) - 1

    def frac(self):
        return (1 << self.quarters) - 1
