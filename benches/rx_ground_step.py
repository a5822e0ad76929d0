#!/usr/bin/env python3
# Receiver ground-step bench
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tapline.characterise import CharacteriseError, Session  # noqa: E402
from tapline.receiver import MeasureError, Waveforms, at, bench_environment, crossings  # noqa: E402

# SCK-like edges on A, full swing in this time
EDGES_NS = (2.4, 24.0)

# Ground step, and where the search stops
STEP_V = 0.2
STEP_NS = 0.1
RESOLUTION_NS = 0.01
GRID_POINTS = 9

# Timing of each run
BEGIN_NS = 1.0
SETTLE_NS = 2.0
TIME_STEP_PS = 5
MAX_STEP_PS = 10
LOAD_FF = 4

# Each edge meets the step that pushes A back across the threshold it has just passed: VSSD falls during
# a rising edge and rises during a falling one. A step the other way only moves A further on.
CASES = {"rise": {"before": STEP_V, "after": 0.0, "low": 0, "high": 1},
         "fall": {"before": 0.0, "after": STEP_V, "low": 1, "high": 0}}


def deck(header, netlist):
    return "\n".join([
        "* Receiver ground step",
        f".include {header}",
        f".include {netlist}",
        f".param start=1n edge=2.4n before={STEP_V} after=0 low=0 high=1",
        "Vvdd vdd 0 {vdd}",
        f"Vground vssd 0 pwl(0 'before' 'start' 'before' 'start+{STEP_NS}n' 'after')",
        f"Vin a vssd pwl(0 'low*vdd' {BEGIN_NS}n 'low*vdd' '{BEGIN_NS}n+edge' 'high*vdd')",
        "Xdut a y vdd 0 vssd tapline_rx_1",
        f"Cload y 0 {LOAD_FF}f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        ".endc",
        ".end",
        "",
    ])


class Search:
    """Runs of one edge and step direction, each with the step at another start time."""

    def __init__(self, session, folder, vdd, edge_ns, direction, where):
        self.session, self.folder, self.vdd = session, folder, vdd
        self.edge_ns, self.direction = edge_ns, direction
        self.what = f"{where}, {edge_ns:g} ns {direction} edge"
        self.counts = []
        self.end_ns = BEGIN_NS + edge_ns + STEP_NS + SETTLE_NS
        case = CASES[direction]
        self.session.send([f"alterparam edge={edge_ns:g}n", f"alterparam before={case['before']:g}",
                           f"alterparam after={case['after']:g}", f"alterparam low={case['low']}",
                           f"alterparam high={case['high']}"])

    def run(self, start_ns):
        """Rising Y edges of one run, and whether the first stage switched before the step began."""
        data = self.folder / f"run_{len(self.counts)}.txt"
        where = f"{self.what}, step at {start_ns:.3f} ns"

        # Refuse a run that ngspice did not finish, because wrdata would then write the last run's vectors
        output = self.session.send([f"alterparam start={start_ns:.6f}n", "reset",
                                    f"tran {TIME_STEP_PS}p {self.end_ns:.6f}n 0 {MAX_STEP_PS}p",
                                    f"wrdata {data.name} v(y) v(xdut.mid)"])
        failed = [line.strip() for line in output if "error" in line.lower() or "too small" in line.lower()]
        if failed:
            raise MeasureError(f"{where}: ngspice reported {failed[0]!r}")
        waves = Waveforms(data)
        half = self.vdd / 2

        # Find the moment the first stage switched; its output moves against A
        switched = crossings(waves["v(xdut.mid)"], half, "fall" if self.direction == "rise" else "rise")
        if not switched:
            raise MeasureError(f"{where}: the first stage never switched")
        moment = at(waves.scale, switched[0]) * 1e9

        # Count rising Y edges, and check that Y ends where A went
        rising = len(crossings(waves["v(y)"], half, "rise"))
        final = waves["v(y)"][-1] > half
        if final != (self.direction == "rise"):
            raise MeasureError(f"{where}: Y ends {'high' if final else 'low'} after a {self.direction} edge")
        self.counts.append(rising)
        print(f"rx_ground_step: {where}: first stage at {moment:.3f} ns, {rising} rising Y edges",
              file=sys.stderr, flush=True)
        return moment < start_ns

    def sweep(self):
        """Steps on a coarse grid across the edge, then bisection to the resolution around the step start that
        meets the first stage's switching moment."""
        grid = [BEGIN_NS + self.edge_ns * index / (GRID_POINTS - 1) for index in range(GRID_POINTS)]
        after = [self.run(start) for start in grid]
        pairs = [index for index in range(GRID_POINTS - 1) if not after[index] and after[index + 1]]
        if not pairs:
            raise MeasureError(f"{self.what}: the first stage did not switch inside the edge on the coarse grid "
                               f"({''.join('1' if flag else '0' for flag in after)})")
        low, high = grid[pairs[0]], grid[pairs[0] + 1]
        while high - low > RESOLUTION_NS:
            middle = (low + high) / 2
            if self.run(middle):
                high = middle
            else:
                low = middle
        print(f"rx_ground_step: {self.what}: switching met between steps at {low:.3f} and {high:.3f} ns, "
              f"{len(self.counts)} runs", file=sys.stderr, flush=True)
        return self.counts


def main():
    try:
        settings = bench_environment()
        folder = Path(settings["SIGNOFF_DIR"]) / "steps"
        where = f"{settings['SIGNOFF_CORNER']} at {settings['SIGNOFF_TEMP']} C"
        session = Session(folder, deck(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]))
        try:
            results = []
            for edge_ns in EDGES_NS:
                for direction in CASES:
                    search = Search(session, folder, settings["SIGNOFF_VDD"], edge_ns, direction, where)
                    results.append((direction, search.sweep()))
        finally:
            session.close()

        # Print the fewest and the most rising Y edges of each search
        for direction, counts in results:
            name = "rising_edge_shifts" if direction == "rise" else "falling_edge_shifts"
            print(f"{name} = {min(counts)}")
            print(f"{name} = {max(counts)}")
        print(f"rx_ground_step: {sum(len(counts) for _, counts in results)} transients", file=sys.stderr)
    except (CharacteriseError, MeasureError) as error:
        sys.exit(f"rx_ground_step: error: {error}")


if __name__ == "__main__":
    main()
