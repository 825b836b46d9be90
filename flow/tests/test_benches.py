import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import bench_figures
import bench_sequence
import ngspice
from bench_sequence import VECTOR
from conftest import (extracted_capacitors, extracted_devices, kit_parameter, overlap_length, oxide,
                      require_extracted, si, tt_deck_header)

REPO = Path(__file__).resolve().parents[1].parent
BENCHES = REPO / "benches"
EXTRACTED = REPO / "build" / "extracted"
CELLS = ["INV_X1", "BUF_X2", "FA_HYB22_X1", "FA_MIR28_X1"]
KIT_CELLS = ["sg13g2_xor2_1", "sg13g2_mux2_1"]
VDD = 1.2
CODES = bench_sequence.read_codes(REPO / bench_sequence.SEQUENCE_FILE)

# 000 to 111, where every input and both outputs switch; the runs stop at its end
VECTOR_NUMBER = next(index + 1 for index in range(1, len(CODES))
                     if CODES[index - 1] == 0 and CODES[index] == 7)
STOP = VECTOR_NUMBER * VECTOR
DELAY_TOLERANCE = 0.5e-12  # s

# output whose delay each bench compares, and the suffix of its nodes
COMPARED = {
    "paper_hyb": ("S", ""), "paper_mir": ("S", ""), "paper_kit": ("S", ""),
    "fanout_hyb": ("CO", "_fo16"), "fanout_mir": ("CO", "_fo16"), "fanout_kit": ("CO", "_fo16"),
}


# SECOND RUNS
# Each bench deck runs at tt up to the end of the compared vector, on the netlists that
# signoff extract wrote, with ngspice's own measures of the same crossings beside its waveforms.

def measures(output, suffix):
    start = (VECTOR_NUMBER - 1) * VECTOR
    half = VDD / 2
    lines = [f"meas tran t_{name.lower()} when v({name.lower()}{suffix})={half} td={start} cross=1"
             for name in bench_sequence.INPUTS]
    lines.append(f"meas tran t_out when v({output.lower()}{suffix})={half} td={start} cross=LAST")
    return lines


def bench_deck(bench, folder, pdk_root):
    text = (BENCHES / f"{bench}.sp").read_text()
    replacements = {
        ".include benches/sequence.inc": f".include {REPO / bench_sequence.SEQUENCE_FILE}",
        ".include benches/pacing.inc": f".include {REPO / bench_sequence.PACING_FILE}",
        ".tran 20p 570n 0 500p": f".tran 20p {STOP * 1e9:g}n 0 500p",
        "\nrun\n": "\nset num_threads=1\nset numdgt=10\nrun\n"
                   + "\n".join(measures(*COMPARED[bench])) + "\n",
    }
    for old, new in replacements.items():
        if text.count(old) != 1:
            raise AssertionError(f"{bench}.sp: '{old.strip()}' is not there exactly once")
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    header = tt_deck_header(title, pdk_root, *(f"{EXTRACTED / cell}.spice" for cell in CELLS + KIT_CELLS), vdd=VDD)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    deck.write_text("\n".join(header) + "\n" + body)
    return deck


@pytest.fixture(scope="module")
def runs(tmp_path_factory, pdk_root):
    require_extracted(REPO, CELLS)
    for cell in KIT_CELLS:
        if not (EXTRACTED / f"{cell}.spice").is_file():
            pytest.fail(f"{EXTRACTED / cell}.spice is missing; run make extract first")

    root = tmp_path_factory.mktemp("benches")
    decks = {bench: bench_deck(bench, root / bench, pdk_root) for bench in COMPARED}
    with ThreadPoolExecutor(max_workers=min(len(decks), os.cpu_count() or 1)) as pool:
        logs = dict(zip(decks, pool.map(lambda deck: ngspice.run(deck, pdk_root), decks.values())))
    return {bench: (decks[bench].parent, logs[bench]) for bench in decks}


def measured(log):
    values = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"\s*(t_\w+)\s*=\s*(\S+)(\s+.*)?", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


# DELAY AGAINST NGSPICE'S MEASURE

@pytest.mark.parametrize("bench", sorted(COMPARED))
def test_delay_matches_a_direct_measure(runs, bench):
    folder, log = runs[bench]
    output, suffix = COMPARED[bench]
    data = folder / ("paper.dat" if bench.startswith("paper") else "fanout.dat")
    figures = bench_figures.adder_figures(bench_figures.read_waveforms(data),
                                          CODES[:VECTOR_NUMBER], VDD, suffix=suffix)

    values = measured(log)
    assert set(values) == {"t_a", "t_b", "t_ci", "t_out"}, log.read_text()[-2000:]
    direct = values["t_out"] - min(values["t_a"], values["t_b"], values["t_ci"])
    delay = figures.delays[VECTOR_NUMBER, output]
    print(f"{bench}: vector {VECTOR_NUMBER} {output}{suffix} delay {delay * 1e12:.2f} ps, "
          f"ngspice's measure {direct * 1e12:.2f} ps")
    assert delay == pytest.approx(direct, abs=DELAY_TOLERANCE)


# ENERGY AGAINST SWITCHED CAPACITANCE
# Every capacitor whose plates end high draws its change of charge from a supply, from the
# adder's own or through a pass device from an input buffer. Device capacitance is estimated
# from the kit's lv MOS parameters at zero bias: gate oxide over the channel to the bulk, gate
# overlap to drain and source, and bottom and edge junction capacitance to the bulk.

LOAD = 6e-15  # F on S and on CO

# the hybrid's nodes before and after 000 to 111, read from its schematic
BEFORE = {"A": 0, "B": 0, "CI": 0, "an": 1, "cin": 1, "and": 0, "or": 0, "x": 0, "S": 0, "CO": 0,
          "VDD": 1, "VSS": 0}
AFTER = {"A": 1, "B": 1, "CI": 1, "an": 0, "cin": 0, "and": 1, "or": 1, "x": 0, "S": 1, "CO": 1,
         "VDD": 1, "VSS": 0}
ENERGY_TOLERANCE = 0.2  # relative


def capacitors(netlist, pdk_root):
    found = list(extracted_capacitors(netlist))
    for device in extracted_devices(netlist):
        kind = device.model.removeprefix("sg13_lv_")
        width = si(device.values["w"])
        channel = width * si(device.values["l"]) * oxide(pdk_root, kind)
        overlap = (width * overlap_length(pdk_root, kind, float(device.values["pre_layout"]))
                   * oxide(pdk_root, kind, "toxovo"))
        bottom = kit_parameter(pdk_root, kind, "cjorbot")  # F/m2
        edge = kit_parameter(pdk_root, kind, "cjorsti")  # F/m
        found.append((device.gate, device.bulk, channel))
        found.append((device.gate, device.drain, overlap))
        found.append((device.gate, device.source, overlap))
        found.append((device.drain, device.bulk, si(device.values["ad"]) * bottom + si(device.values["pd"]) * edge))
        found.append((device.source, device.bulk, si(device.values["as"]) * bottom + si(device.values["ps"]) * edge))
    return found


def switched_energy(found, before, after, vdd):
    change = {node: after[node] - before[node] for node in before}
    charge = 0.0
    for first, second, capacitance in found:
        for node, other in ((first, second), (second, first)):
            if after[node]:
                charge += capacitance * (change[node] - change[other]) * vdd
    return charge * vdd


def test_energy_of_one_vector_matches_switched_capacitance(runs, pdk_root):
    folder, _ = runs["paper_hyb"]
    found = capacitors(EXTRACTED / "FA_HYB22_X1.spice", pdk_root)
    found += [("S", "VSS", LOAD), ("CO", "VSS", LOAD)]
    nodes = {node for first, second, _ in found for node in (first, second)}
    assert nodes == set(BEFORE), nodes ^ set(BEFORE)

    expected = switched_energy(found, BEFORE, AFTER, VDD)
    waveforms = bench_figures.read_waveforms(folder / "paper.dat")
    energy = bench_figures.window_energy(waveforms, STOP - VECTOR, STOP, VDD)
    print(f"paper_hyb: vector {VECTOR_NUMBER} draws {energy * 1e15:.2f} fJ, switched capacitance "
          f"gives {expected * 1e15:.2f} fJ")
    assert energy == pytest.approx(expected, rel=ENERGY_TOLERANCE, abs=0)
