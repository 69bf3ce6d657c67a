"""A synthetic burst bench whose figures are known by hand.

Every signal is piecewise linear, and every corner of it is a time point, so
the figures are exact whatever the time step (as in ngspice, which steps onto
the corners of its PWL sources). Times below are in ns.

  0 .. T_OPEN            all enables low, out on open_level, quiet supply
  T_OPEN                 sink and source rise together: the opening mid segment
  T_OPEN + 30 + 200 k    period k: sink falls (high segment), high falls (mid),
                         source falls (low), low falls (mid), at 0, 70, 100, 170
                         ns into the period; each segment's switch turns on
                         DEAD ns after its breaking edge
  t_close                closing hold over: sink and source fall together
  t_close + RELEASE      recharge rises (it falls RELEASE before T_OPEN)

Out leaves its previous level delays[i] ns after segment i's switch turns on,
in a straight line that takes ramps[i] ns to reach levels[i]: its 10-90% time
is 0.8 ramps[i] and its 50% delay delays[i] + ramps[i] / 2.
"""

import numpy as np

NS = 1e-9
VDD, VHIGH, VMID = 1.8, 10.0, 5.0
T_OPEN = 300.0
OPEN_WIDTH = 30.0
PERIOD = 200.0
DEAD = 10.0
HOLD = 300.0
TAIL = 100.0
RELEASE = 10.0
EDGE = 0.1            # half the rise time of an enable
PULSE = 4.0           # width of a supply charge pulse, starting 0.5 ns after its edge

# breaking edge in the period, segment kind, breaking enable, enable of its switch
PLAN = [(0.0, "high", "mid_sink_on", "high_on"),
        (70.0, "mid", "high_on", "mid_sink_on"),
        (100.0, "low", "mid_source_on", "low_on"),
        (170.0, "mid", "low_on", "mid_source_on")]
TARGET = {"high": VHIGH, "mid": VMID, "low": 0.0}
ENABLES = ("high_on", "mid_sink_on", "mid_source_on", "low_on")

RAILS = {"clamp_high": 8.7, "gate_high": 6.4, "clamp_low": 1.3, "gate_low": 3.6,
         "clamp_sink": 6.3, "gate_sink": 8.6, "clamp_source": 3.7, "gate_source": 1.4}
# cascode of each switch: gate rail, source node, and the source's side of the gate
CASCODES = {"high_on": ("gate_high", "xhigh.drain", +1),
            "mid_sink_on": ("gate_sink", "xmid.sink_drain", -1),
            "low_on": ("gate_low", "xlow.drain", -1),
            "mid_source_on": ("gate_source", "xmid.source_drain", +1)}


def pwl(points):
    """(t_ns, value) corners -> (times, values), corners in time order."""
    points = sorted(points)
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def triangle(centre, half_width, height):
    return [(centre - half_width, 0.0), (centre, height), (centre + half_width, 0.0)]


class Burst:
    """Build with the defaults, or change one thing at a time:

    levels, ramps, delays: one per segment (4 per period, in time order)
    vgs: maker enable -> cascode |Vgs| per period
    charges: edge-group index -> charge in pC (group 0 is the opening pair of
        edges, then each segment's breaking and making edge, then the closing pair)
    bumps: rail -> (time ns, height V); drifts: rail -> V reached at burst end
    """

    def __init__(self, periods=4, levels=None, open_level=VMID, ramps=None, delays=None,
                 vgs=None, charges=None, quiet_ua=20.0, bumps=None, drifts=None,
                 step=0.1, missing=None, tail=TAIL):
        count = 4 * periods
        self.periods = periods
        self.levels = list(levels) if levels else [TARGET[PLAN[i % 4][1]] for i in range(count)]
        self.ramps = list(ramps) if ramps else [5.0] * count
        self.delays = list(delays) if delays else [2.0] * count
        self.vgs = {m: [2.0] * periods for m in ENABLES}
        self.vgs.update(vgs or {})
        self.open_level = open_level
        self.quiet = quiet_ua * 1e-6
        self.bumps = bumps or {}
        self.drifts = drifts or {}
        self.step = step
        self.missing = set(missing or ())

        self.start = T_OPEN + OPEN_WIDTH
        self.segments = []
        for k in range(periods):
            for offset, kind, breaker, maker in PLAN:
                brk = self.start + k * PERIOD + offset
                self.segments.append({"break": brk, "make": brk + DEAD, "kind": kind,
                                      "breaker": breaker, "maker": maker, "period": k})
        self.burst_end = self.start + periods * PERIOD
        self.t_close = self.burst_end + HOLD
        self.end = self.t_close + tail

        # edge groups, in time order: (time, number of edges)
        self.groups = [(T_OPEN, 2)]
        for s in self.segments:
            self.groups += [(s["break"], 1), (s["make"], 1)]
        self.groups.append((self.t_close, 2))
        self.charges = [1.0 * n for _, n in self.groups]
        for index, q in (charges or {}).items():
            self.charges[index] = q

    # WAVEFORMS
    def enable_edges(self):
        edges = {name: [] for name in ENABLES}
        edges["mid_sink_on"].append((T_OPEN, True))
        edges["mid_source_on"].append((T_OPEN, True))
        for s in self.segments:
            edges[s["breaker"]].append((s["break"], False))
            edges[s["maker"]].append((s["make"], True))
        edges["mid_sink_on"].append((self.t_close, False))
        edges["mid_source_on"].append((self.t_close, False))
        return edges

    def signals(self):
        """name -> (corner times in ns, values), or a callable of the time grid."""
        sig = {}
        for name, edges in self.enable_edges().items():
            points, state = [(0.0, 0.0)], 0.0
            for when, up in sorted(edges):
                points += [(when - EDGE, state), (when + EDGE, VDD if up else 0.0)]
                state = VDD if up else 0.0
            points.append((self.end, state))
            sig[name] = pwl(points)

        release = self.t_close + RELEASE
        sig["recharge"] = pwl([(0.0, VDD), (T_OPEN - RELEASE - EDGE, VDD), (T_OPEN - RELEASE + EDGE, 0.0),
                               (release - EDGE, 0.0), (release + EDGE, VDD), (self.end, VDD)])

        points, previous = [(0.0, self.open_level)], self.open_level
        for s, level, ramp, delay in zip(self.segments, self.levels, self.ramps, self.delays):
            t0 = s["make"] + delay
            points += [(t0, previous), (t0 + ramp, level)]
            previous = level
        points.append((self.end, previous))
        sig["out"] = pwl(points)

        points = [(0.0, 0.0), (self.end, 0.0)]
        for (when, _), q in zip(self.groups, self.charges):
            peak = 2 * q * 1e-12 / (PULSE * NS)
            points += triangle(when + 0.5 + PULSE / 2, PULSE / 2, peak)
        extra = pwl(points)
        sig["i(vpulser)"] = lambda t: -(self.quiet + np.interp(t, *extra))

        for rail, base in RAILS.items():
            sig[f"xdut.{rail}"] = self.rail(rail, base)
        for maker, (rail, node, side) in CASCODES.items():
            steps = [(0.0, self.vgs[maker][0])]
            for k in range(1, self.periods):
                change = self.start + k * PERIOD - 5.0
                steps += [(change - EDGE, self.vgs[maker][k - 1]), (change + EDGE, self.vgs[maker][k])]
            steps.append((self.end, self.vgs[maker][-1]))
            vgs = pwl(steps)
            gate = sig[f"xdut.{rail}"]
            sig[f"xdut.{node}"] = (lambda t, gate=gate, vgs=vgs, side=side:
                                   gate(t) + side * np.interp(t, *vgs))
        for name, value in (("vhigh", VHIGH), ("vmid", VMID), ("vdd", VDD)):
            sig[name] = pwl([(0.0, value), (self.end, value)])
        return sig

    def rail(self, rail, base):
        drift = pwl([(0.0, 0.0), (T_OPEN, 0.0), (self.burst_end, self.drifts.get(rail, 0.0)),
                     (self.end, self.drifts.get(rail, 0.0))])
        points = [(0.0, 0.0), (self.end, 0.0)]
        if rail in self.bumps:
            when, height = self.bumps[rail]
            points += triangle(when, 1.0, height)
        bump = pwl(points)
        return lambda t: base + np.interp(t, *drift) + np.interp(t, *bump)

    def vectors(self):
        sig = self.signals()
        corners = [np.arange(0.0, self.end + self.step / 2, self.step)]
        for value in sig.values():
            if isinstance(value, tuple):
                corners.append(value[0])
        for start, _ in self.groups:
            corners.append(start + 0.5 + np.array([0.0, PULSE / 2, PULSE]))
        for when, _ in self.bumps.values():
            corners.append(when + np.array([-1.0, 0.0, 1.0]))
        for k in range(1, self.periods):
            corners.append(self.start + k * PERIOD - 5.0 + np.array([-EDGE, EDGE]))
        corners.append([T_OPEN, self.burst_end])
        grid = np.unique(np.round(np.concatenate(corners), 9))
        grid = grid[(grid >= 0) & (grid <= self.end)]
        vectors = {"time": grid * NS}
        for name, value in sig.items():
            if name in self.missing:
                continue
            vectors[name] = value(grid) if callable(value) else np.interp(grid, *value)
        return vectors

    # KNOWN ANSWERS, per segment
    def segment_delay(self, i):
        return self.delays[i] + self.ramps[i] / 2
