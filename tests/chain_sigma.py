"""Tests of benches/chain/sigma.py; writes build/tests/chain_sigma.txt."""

import math
import os
import shutil
import subprocess
import sys

import suite

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "chain", "sigma.py")
CASES = os.path.join(ROOT, "tests", "cases", "chain_sigma")
CELLS = os.path.join(ROOT, "tests", "fixtures", "chain_sigma", "cells")
WORK = os.path.join(ROOT, "build", "tests", "chain_sigma")

sys.path.insert(0, os.path.dirname(SCRIPT))
import sigma  # noqa: E402

# Coarse steps keep the cases small. Each crossing of VR/2 falls on a
# ramp sampled on both sides, so its interpolated time is exact.
STEP = 20e-12
END = 35e-9
EDGE = 50e-12
HOLD = 0.75

# Seeds alternate about the mean, so the sample sigma of an amplitude a is
# a * sqrt(20 / 19)
SPREAD = math.sqrt(20 / 19)


def read_base():
    """Group or run name to (f GHz, amplitude, BIAS_P uA, amplitude)."""
    base = {}
    with open(os.path.join(CASES, "base.txt")) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            base[fields[0]] = tuple(float(field) for field in fields[1:])
    return base


def sign(seed):
    return 1 if seed % 2 else -1


def samples(base):
    """Run name to (f GHz, BIAS_P uA) for every run of the study."""
    runs = {}
    for group in sigma.GROUPS:
        f_ghz, f_amplitude, bias_ua, bias_amplitude = base[group]
        for seed in sigma.SEEDS:
            runs[f"{group}_{seed}"] = (f_ghz * (1 + f_amplitude * sign(seed)),
                                       bias_ua * (1 + bias_amplitude * sign(seed)))
    runs[sigma.TYPICAL] = base[sigma.TYPICAL][0], base[sigma.TYPICAL][2]
    runs[sigma.PLAIN] = runs[f"everything_{sigma.PLAIN_SEED}"]
    return runs


def wave(path, f_ghz, end=END):
    if os.path.exists(path):
        os.remove(path)
    suite.clock_wave(path, f_ghz, HOLD, STEP, EDGE, 0.13e-9, end)


def write_dc(path, bias_ua):
    if os.path.exists(path):
        os.remove(path)
    with open(path, "w") as handle:
        print(f"bias_ua = {bias_ua!r}", file=handle)


def write_runs(folder, runs):
    os.makedirs(folder, exist_ok=True)
    for run, (f_ghz, bias_ua) in runs.items():
        wave(os.path.join(folder, f"{run}.txt"), f_ghz)
        write_dc(os.path.join(folder, f"{run}_dc.txt"), bias_ua)


BASE = read_base()
BASE_RUNS = os.path.join(WORK, "base")


def case(name, changes=None):
    """Links to the base runs, with CHANGES (run name to f GHz, BIAS_P uA) written over them."""
    if not os.path.isdir(BASE_RUNS):
        write_runs(BASE_RUNS, samples(BASE))
    folder = os.path.join(WORK, name)
    os.makedirs(folder)
    for entry in os.listdir(BASE_RUNS):
        os.link(os.path.join(BASE_RUNS, entry), os.path.join(folder, entry))
    if changes:
        write_runs(folder, changes)
    return folder


def amplitudes(changes):
    """Runs of the groups in CHANGES (group to amplitude) at the base means."""
    base = dict(BASE)
    for group, amplitude in changes.items():
        f_ghz, _, bias_ua, bias_amplitude = base[group]
        base[group] = (f_ghz, amplitude, bias_ua, bias_amplitude)
    runs = samples(base)
    return {run: value for run, value in runs.items() if run.rsplit("_", 1)[0] in changes}


def run(folder, cells=CELLS):
    return subprocess.run([sys.executable, SCRIPT, "table", "--out", folder, "--cells", cells],
                          capture_output=True, text=True)


def figures(folder, cells=CELLS):
    return sigma.figures(folder, sigma.load_cells(cells))


def line(result, start):
    for text in result.stdout.splitlines():
        if text.startswith(start):
            return text
    raise AssertionError(f"no line {start!r}\n{result.stdout}{result.stderr}")


expect_failure = suite.expect_failure


def close(value, expected, tolerance=1e-6):
    assert abs(value - expected) <= tolerance * abs(expected), f"{value} against {expected}"


# Figures against hand values

def test_base_passes():
    result = run(case("base_passes"))
    assert result.returncode == 0, result.stderr
    rows = [text.split()[0] for text in result.stdout.splitlines()[1:len(sigma.GROUPS) + 1]]
    assert rows == list(sigma.GROUPS), result.stdout


def test_hand_mean_and_sigma():
    # 10 seeds at 0.93 * 1.02 and 10 at 0.93 * 0.98 GHz: mean 0.93 GHz,
    # sample sigma 0.0186 * sqrt(20 / 19) = 0.019083 GHz, 2.05196%
    rows, _ = figures(case("hand_mean_and_sigma"))
    row = rows["everything"]
    close(row["mean_ghz"], 0.93)
    close(row["sigma_pct"], 2.05196, 1e-5)
    close(row["least_ghz"], 0.9114)
    close(row["most_ghz"], 0.9486)
    close(row["bias_ua"], 100.0)
    close(row["bias_sigma_pct"], 1.02598, 1e-5)
    close(row["share"], 1.0)
    assert rows["none"]["sigma_pct"] == 0.0 and rows["none"]["share"] == 0.0, rows["none"]


def test_hand_shares():
    # 0.016 against 0.020 is 0.8 of the sigma, 0.64 of the variance
    rows, _ = figures(case("hand_shares"))
    for group, share in (("iref", 0.64), ("core_nmirror", 0.04), ("hdr_mirror", 0.09), ("ring5", 0.25),
                         ("iref_npn", 0.36), ("iref_rest", 0.0225)):
        close(rows[group]["share"], share)
    assert rows["iref_cc"]["share"] == 0.0, rows["iref_cc"]


def test_hand_sums_and_scaling():
    # Shares 0.64 + 0.04 + 0.09 + 0.25 = 1.02. Each variance of 20 samples
    # has a relative standard error of sqrt(2 / 19) = 0.32444, and the sum
    # against the whole has 1.02 * 0.32444 * sqrt(1 + 0.4818 / 1.0404) = 0.40030.
    # Fourfold area on iref leaves 1 - 0.75 * 0.64 / 1.02 = 0.52941 of the
    # variance, so the sigma goes from 2.05196% to 2.05196 * 0.72761 = 1.49302%.
    result = run(case("hand_sums"))
    assert result.returncode == 0, result.stderr
    assert line(result, "shares of iref, core_nmirror").endswith(
        "sum 1.020 against 1.000 for everything, standard error 0.400"), result.stdout
    assert line(result, "largest share of everything:") == (
        "largest share of everything: iref 0.640, 4x its area would take everything from 2.052% "
        "to 1.493% (scaled, not run)"), result.stdout
    # The reference's parts: 0.09 + 0.36 + 0 + 0.04 + 0.04 + 0.09 + 0.01 +
    # 0.0225 = 0.6525 against 0.64. Fourfold area on iref_npn leaves
    # 1 - 0.75 * 0.36 / 1.02 = 0.73529 of everything's variance,
    # 2.05196% * 0.85749 = 1.75954%.
    assert "sum 0.652 against 0.640 for iref" in line(result, "shares of iref_pair"), result.stdout
    assert line(result, "largest share of iref:") == (
        "largest share of iref: iref_npn 0.360, 4x its area would take everything from 2.052% "
        "to 1.760% (scaled, not run)"), result.stdout
    assert line(result, "iref_npn ").split()[4] == "1.760", result.stdout
    # The mirror's devices: 0.030625 + 0.005625 + 0.000625 = 0.036875
    # against 0.04, and the npn's: 0.3025 + 0.050625 = 0.353125 against 0.36
    assert "sum 0.037 against 0.040 for core_nmirror" in line(result, "shares of nmirror_reference"), result.stdout
    assert line(result, "largest share of core_nmirror:").startswith(
        "largest share of core_nmirror: nmirror_reference 0.031,"), result.stdout
    assert "sum 0.353 against 0.360 for iref_npn" in line(result, "shares of iref_npn_q1"), result.stdout
    assert line(result, "largest share of iref_npn:").startswith("largest share of iref_npn: iref_npn_q1 0.30"), \
        result.stdout
    assert line(result, "everything ").split()[4] == "-", result.stdout


def test_hand_areas():
    # ring5: five stages of 3.0 x 0.13 x 8 and 1.5 x 0.13 x 8 um2, 23.4 um2.
    # hdr_mirror: 7.5 x 1.5 x (20 + 5 x 16) um2, 1125 um2. iref_r1: eight
    # 1.0 x 11.6 um units, 92.8 um2. iref_cc: ten 10 x 10 um MIMs.
    cells = sigma.load_cells(CELLS)
    close(sigma.group_area(cells, "ring5")["mos"], 23.4)
    close(sigma.group_area(cells, "hdr_mirror")["mos"], 1125.0)
    close(sigma.group_area(cells, "iref_r1")["resistor"], 92.8)
    close(sigma.group_area(cells, "iref_cc")["capacitor"], 1000.0)
    assert sigma.group_area(cells, "iref_npn")["npn"] == 9
    assert sigma.group_area(cells, "iref_npn")["mos"] == 0.0


def test_hand_typical_and_cross_checks():
    # none at 0.931 GHz is (0.931 / 0.935 - 1) = -0.428% from the typical run
    result = run(case("hand_typical"))
    assert line(result, "typical libraries:") == (
        "typical libraries: 0.93500 GHz, BIAS_P 100.500 uA, none -0.428% from it"), result.stdout
    assert line(result, "none:").startswith("none: 0.931000 to 0.931000 GHz over the seeds, 0.0000% apart")
    assert line(result, "plain cells, seed 1:").startswith(
        "plain cells, seed 1: 0.948600 GHz against 0.948600 GHz for everything, 0.0000% apart")


# The cross-checks' limit, a case just inside and just past it

def test_none_inside():
    result = run(case("none_inside", {"none_2": (0.931 * 1.000099, 100.2)}))
    assert result.returncode == 0, result.stderr


def test_none_past():
    expect_failure(run(case("none_past", {"none_2": (0.931 * 1.000101, 100.2)})),
                   "the group none changes with the seed")


def test_none_past_below():
    expect_failure(run(case("none_past_below", {"none_20": (0.931 * 0.999899, 100.2)})),
                   "the group none changes with the seed")


def test_plain_inside():
    result = run(case("plain_inside", {sigma.PLAIN: (0.9486 * 1.000099, 100.0)}))
    assert result.returncode == 0, result.stderr


def test_plain_past():
    expect_failure(run(case("plain_past", {sigma.PLAIN: (0.9486 * 1.000101, 100.0)})),
                   "the group everything is not the plain run")


def test_plain_past_below():
    expect_failure(run(case("plain_past_below", {sigma.PLAIN: (0.9486 * 0.999899, 100.0)})),
                   "the group everything is not the plain run")


# The largest share, unequal values in both orders

def test_largest_last():
    result = run(case("largest_last", amplitudes({"iref": 0.012, "ring5": 0.014})))
    assert line(result, "largest share of everything:").startswith(
        "largest share of everything: ring5 0.490"), result.stdout


def test_largest_first():
    result = run(case("largest_first", amplitudes({"iref": 0.014, "ring5": 0.012})))
    assert line(result, "largest share of everything:").startswith(
        "largest share of everything: iref 0.490"), result.stdout


def test_largest_part_later():
    result = run(case("largest_part_later", amplitudes({"iref_npn": 0.010, "iref_r2": 0.011})))
    assert line(result, "largest share of iref:").startswith("largest share of iref: iref_r2 0.302"), result.stdout


def test_largest_part_earlier():
    result = run(case("largest_part_earlier", amplitudes({"iref_npn": 0.011, "iref_r2": 0.010})))
    assert line(result, "largest share of iref:").startswith("largest share of iref: iref_npn 0.302"), result.stdout


# Runs that cannot be read

def test_missing_waveform():
    folder = case("missing_waveform")
    os.remove(os.path.join(folder, "ring5_7.txt"))
    expect_failure(run(folder), "ring5_7.txt: no such file")


def test_missing_dc_file():
    folder = case("missing_dc_file")
    os.remove(os.path.join(folder, "iref_npn_3_dc.txt"))
    expect_failure(run(folder), "iref_npn_3_dc.txt: no such file")


def test_missing_typical_run():
    folder = case("missing_typical_run")
    os.remove(os.path.join(folder, f"{sigma.TYPICAL}.txt"))
    expect_failure(run(folder), "typical.txt: no such file")


def test_missing_plain_run():
    folder = case("missing_plain_run")
    os.remove(os.path.join(folder, f"{sigma.PLAIN}_dc.txt"))
    expect_failure(run(folder), "plain_dc.txt: no such file")


def test_garbled_waveform():
    folder = case("garbled_waveform")
    os.remove(os.path.join(folder, "hdr_mirror_12.txt"))
    shutil.copy(os.path.join(CASES, "garbled_wave.txt"), os.path.join(folder, "hdr_mirror_12.txt"))
    expect_failure(run(folder), "not a number")


def test_short_waveform():
    folder = case("short_waveform")
    wave(os.path.join(folder, "iref_r1_5.txt"), 0.93, end=30e-9)
    expect_failure(run(folder), "before 35.0 ns")


def test_stopped_ring():
    expect_failure(run(case("stopped_ring", {"iref_load_9": (0.0, 100.0)})), "does not oscillate")


def test_garbled_dc_files():
    for name, words in (("garbled_dc.txt", "not NAME = VALUE"), ("twice_dc.txt", "bias_ua = 100.1"),
                        ("nan_dc.txt", "bias_ua = nan"), ("without_bias_dc.txt", "no bias_ua")):
        folder = case(f"garbled_{name[:-4]}")
        os.remove(os.path.join(folder, "core_nmirror_4_dc.txt"))
        shutil.copy(os.path.join(CASES, name), os.path.join(folder, "core_nmirror_4_dc.txt"))
        expect_failure(run(folder), words)


def test_everything_without_spread():
    expect_failure(run(case("everything_without_spread", amplitudes({"everything": 0.0}))), "no spread")


# Cells that cannot be split

def cells_case(name, ring5=None, remove=None):
    folder = os.path.join(WORK, name)
    shutil.copytree(CELLS, folder)
    if ring5:
        shutil.copy(os.path.join(CASES, ring5), os.path.join(folder, "ring5.spice"))
    if remove:
        os.remove(os.path.join(folder, remove))
    return folder


def test_bad_cells():
    runs = case("bad_cells")
    for name, ring5, remove, words in (
            ("missing_cell", None, "iref_r2.spice", "iref_r2.spice: no such file"),
            ("continued_cell", "ring5_continued.spice", None, "a continued line"),
            ("unknown_device", "ring5_unknown_device.spice", None, "neither one kit device nor one chain cell"),
            ("own_mm_ok", "ring5_mm_ok.spice", None, "the cell sets mm_ok itself"),
            ("garbled_size", "ring5_garbled_size.spice", None, "w=1.5x is not a number in um")):
        expect_failure(run(runs, cells_case(name, ring5, remove)), words)


def with_groups(changes, action):
    """ACTION's error with GROUPS changed as CHANGES asks, and GROUPS restored."""
    saved = dict(sigma.GROUPS)
    sigma.GROUPS.update(changes)
    try:
        action()
    except sigma.SigmaError as error:
        return str(error)
    finally:
        sigma.GROUPS.clear()
        sigma.GROUPS.update(saved)
    raise AssertionError("no error")


def test_parts_twice():
    cells = sigma.load_cells(CELLS)
    error = with_groups({"iref_rest": [("iref", sigma.ALL)]}, lambda: sigma.check_parts(cells))
    assert "the parts of iref do not split it" in error and "XCORE_A" in error, error


def test_parts_missing():
    cells = sigma.load_cells(CELLS)
    error = with_groups({"iref_load": [("iref", "XLOAD_A")]}, lambda: sigma.check_parts(cells))
    assert "missing [('iref', 'XLOAD_B')]" in error, error


def test_group_without_devices():
    cells = sigma.load_cells(CELLS)
    error = with_groups({"stray": [("ring5", "XQ.*")]}, lambda: sigma.check_parts(cells))
    assert "group stray: no kit device of ring5 matches XQ.*" in error, error


def test_cells_as_written_split():
    sigma.check_parts(sigma.load_cells(os.path.join(ROOT, "cells")))


# Decks and cell copies

def off_devices(text):
    """Instance names of the kit devices in TEXT, split by whether they carry mm_ok=0."""
    off, on = [], []
    for text_line in text.splitlines():
        fields = text_line.split()
        if fields and fields[0][0] in "xX" and any(field in sigma.KIT_DEVICES for field in fields):
            (off if fields[-1] == "mm_ok=0" else on).append(fields[0])
    return off, on


def decks_case(name):
    folder = os.path.join(WORK, name)
    sigma.write_decks(folder, CELLS)
    return folder


def read(path):
    with open(path) as handle:
        return handle.read()


def test_deck_count():
    folder = decks_case("deck_count")
    assert len(os.listdir(os.path.join(folder, "decks"))) == len(sigma.GROUPS) * 20 + 2


def test_group_copies():
    folder = decks_case("group_copies")
    copies = os.path.join(folder, "cells")
    assert off_devices(read(os.path.join(copies, "ring5", "ring5.spice")))[0] == []
    off, on = off_devices(read(os.path.join(copies, "ring5", "hdr_mirror.spice")))
    assert len(off) == 6 and on == [], (off, on)
    kept = [name for cell in sigma.CELLS
            for name in off_devices(read(os.path.join(copies, "iref_load", f"{cell}.spice")))[1]]
    assert kept == ["XLOAD_A", "XLOAD_B"], kept
    kept = [name for cell in sigma.CELLS
            for name in off_devices(read(os.path.join(copies, "none", f"{cell}.spice")))[1]]
    assert kept == [], kept
    off = [name for cell in sigma.CELLS
           for name in off_devices(read(os.path.join(copies, "everything", f"{cell}.spice")))[0]]
    assert off == [], off


def test_deck_text():
    folder = decks_case("deck_text")
    text = read(os.path.join(folder, "decks", "iref_npn_7.sp"))
    assert ".option seed=7\n" in text and "cornerHBT.lib hbt_typ_mismatch\n" in text, text
    assert f".include {folder}/cells/iref_npn/iref.spice\n" in text, text
    assert f"set run = iref_npn_7\nset out = {folder}\n" in text, text
    text = read(os.path.join(folder, "decks", f"{sigma.TYPICAL}.sp"))
    assert "seed" not in text and "_mismatch\n" not in text and "cornerMOSlv.lib mos_tt\n" in text, text
    assert f".include {CELLS}/ring5.spice\n" in text, text
    text = read(os.path.join(folder, "decks", f"{sigma.PLAIN}.sp"))
    assert ".option seed=1\n" in text and "cornerRES.lib res_typ_mismatch\n" in text, text
    assert f".include {CELLS}/ring5.spice\n" in text, text


def touched(decks):
    """Decks written since the last call, which sets every deck's times back to 1 ns."""
    names = sorted(name for name in os.listdir(decks) if os.stat(os.path.join(decks, name)).st_mtime_ns != 1)
    for name in os.listdir(decks):
        os.utime(os.path.join(decks, name), ns=(1, 1))
    return names


def test_decks_kept_unless_changed():
    cells = cells_case("decks_kept_cells")
    folder = os.path.join(WORK, "decks_kept")
    sigma.write_decks(folder, cells)
    decks = os.path.join(folder, "decks")
    assert len(touched(decks)) == len(sigma.GROUPS) * 20 + 2
    sigma.write_decks(folder, cells)
    assert touched(decks) == []
    with open(os.path.join(cells, "ring5.spice"), "a") as handle:
        print("* a comment", file=handle)
    sigma.write_decks(folder, cells)
    assert len(touched(decks)) == len(sigma.GROUPS) * 20 + 2


if __name__ == "__main__":
    sys.exit(suite.run("chain_sigma", globals(), WORK))
