import statistics
from pathlib import Path

import pytest

import bench_figures
import bench_sequence
import ngspice
from bench_sequence import PACE_PERIOD, PACE_WINDOW, VECTOR
from conftest import require_extracted, tt_deck_header

REPO = Path(__file__).resolve().parents[2]
EXTRACTED = REPO / "build" / "extracted"
VDD = 1.2
VECTORS = 8  # the first vectors of the sequence, every input switching at least once
PACED_STEP = PACE_PERIOD / 8  # s, what the pacing sources are meant to hold
STEP_TOLERANCE = 0.25  # of PACED_STEP, for the median step inside the window
SETTLED_STEP = 100e-12  # s, a step that the settled part of every vector must reach


# The stimulus of the benches drives INV_X1 with the decks' own transient, at tt, so the time
# points are those of a bench run through the first vectors.
@pytest.fixture(scope="module")
def times(tmp_path_factory, pdk_root):
    require_extracted(REPO, ["INV_X1"])
    folder = tmp_path_factory.mktemp("pacing")
    deck = folder / "pacing.sp"
    deck.write_text("\n".join([
        *tt_deck_header("* pacing of the bench stimulus on one inverter", pdk_root, EXTRACTED / "INV_X1.spice",
                        REPO / bench_sequence.SEQUENCE_FILE, REPO / bench_sequence.PACING_FILE, vdd=VDD),
        f"VDD vdd 0 {VDD}",
        "XINV seq_a y vdd 0 INV_X1",
        "CY y 0 6f",
        f".tran 20p {VECTORS * VECTOR * 1e9:g}n 0 500p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata pacing.dat v(y)",
        ".endc",
        ".end",
    ]) + "\n")
    ngspice.run(deck, pdk_root)
    return bench_figures.read_waveforms(folder / "pacing.dat").times


def phase(time):
    return time - int(time / VECTOR + 1e-9) * VECTOR


def test_step_inside_the_window_is_paced(times):
    inside = [after - before for before, after in zip(times, times[1:])
              if before >= 0 and phase(before) < PACE_WINDOW and 0 < phase(after) <= PACE_WINDOW
              and int(before / VECTOR + 1e-9) == int(after / VECTOR - 1e-9)]
    median = statistics.median(inside)
    print(f"\n{len(inside)} steps inside the paced windows of {VECTORS} vectors: median {median * 1e12:.2f} ps, "
          f"largest {max(inside) * 1e12:.2f} ps, paced step {PACED_STEP * 1e12:g} ps")
    assert len(inside) >= VECTORS * PACE_WINDOW / (2 * PACED_STEP)
    assert median == pytest.approx(PACED_STEP, rel=STEP_TOLERANCE, abs=0)
    assert max(inside) <= 2 * PACED_STEP


def test_settled_part_takes_long_steps(times):
    for vector in range(VECTORS):
        start, stop = vector * VECTOR + PACE_WINDOW, (vector + 1) * VECTOR
        steps = [after - before for before, after in zip(times, times[1:]) if start <= before and after <= stop]
        print(f"vector {vector + 1}: {len(steps)} steps after the window, largest {max(steps) * 1e12:.0f} ps")
        assert max(steps) >= SETTLED_STEP, vector + 1
