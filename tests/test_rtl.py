"""Icarus and Yosys checks of the calibration logic (rtl/dt_calibration.sv)."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dt_calibration.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_dt_calibration.sv"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
WORDS = 70
FIRST_WORD = 0b0000_1111


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, cwd=None, limit=600):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=limit)
    if result.returncode != 0:
        pytest.fail(f"{command[0]} exited {result.returncode}\n{result.stdout}\n{result.stderr}")
    return result.stdout


@pytest.fixture(scope="session")
def build(tmp_path_factory):
    """Compile the testbench once for each COUNT."""
    folder = tmp_path_factory.mktemp("rtl")
    compiled = {}

    def compile_count(count):
        if count not in compiled:
            target = folder / f"tb_count{count}.vvp"
            run([tool("iverilog"), "-g2012", "-Wall", "-s", "tb_dt_calibration",
                 f"-Ptb_dt_calibration.COUNT={count}", "-o", str(target), str(RTL), str(BENCH)])
            compiled[count] = target
        return compiled[count]

    return compile_count


def simulate(vvp, *plusargs):
    """Run one scenario and return its figures and failure lines."""
    output = run([tool("vvp"), "-n", str(vvp), *plusargs])
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[\d.]+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    failures = [line for line in output.splitlines() if line.startswith("FAIL")]
    for name in ("failures", "unknown_outputs", "final_word", "resolved", "edges_to_done"):
        if name not in figures:
            pytest.fail(f"the testbench printed no {name}\n{output}")
    return figures, failures


def expect_clean(figures, failures):
    assert figures["failures"] == 0, "\n".join(failures)
    assert figures["unknown_outputs"] == 0
    assert not failures


# Reset release at several phases of the period, with the SR latch unknown for the first
# three rising edges after release, the most that the synchroniser and the two discarded
# samples cover
@pytest.mark.parametrize("phase", [0.02, 0.1, 0.3, 0.5, 0.7, 0.9, 0.98])
def test_reset_release_phase(build, phase):
    figures, failures = simulate(build(4), "+unknown_edges=3", f"+phase={phase}")
    expect_clean(figures, failures)


@pytest.mark.parametrize("count", [4, 64])
def test_reset_count(build, count):
    figures, failures = simulate(build(count), "+unknown_edges=3", "+phase=0.5")
    expect_clean(figures, failures)


def test_reset_during_search(build):
    figures, failures = simulate(build(4), "+phase=0.7", "+rereset=120")
    expect_clean(figures, failures)
    assert figures["edges_to_done"] == 5 + WORDS * 4


@pytest.mark.parametrize("mode", ["stuck_p", "stuck_n"])
def test_every_word_saturates(build, mode):
    figures, failures = simulate(build(4), f"+comparator={mode}")
    expect_clean(figures, failures)
    assert figures["resolved"] == 0
    assert figures["final_word"] == FIRST_WORD


@pytest.mark.parametrize("count, offset_seed, noise_seed", [
    (4, 1, 2), (4, 7, 11), (4, 23, 5), (5, 1, 2), (64, 1, 2), (64, 7, 11),
])
def test_search(build, count, offset_seed, noise_seed):
    figures, failures = simulate(build(count), f"+offset_seed={offset_seed}",
                                 f"+noise_seed={noise_seed}")
    expect_clean(figures, failures)
    assert figures["edges_to_done"] == 5 + WORDS * count
    assert figures["final_word"] == figures["reference_word"]
    if count == 4:
        assert figures["cal_cycles"] <= 300
    assert figures["cal_time_us"] <= 25.0


def test_search_keeps_first_minimum(build):
    """The reference case at COUNT = 4 has several words at the smallest |D|."""
    figures, failures = simulate(build(4), "+offset_seed=1", "+noise_seed=2")
    expect_clean(figures, failures)
    assert figures["ties"] >= 2


def test_invalid_pairs_count_for_neither(build):
    figures, failures = simulate(build(4), "+invalid_every=3")
    expect_clean(figures, failures)


def test_comparator_falls_silent(build):
    """Without noise every word that gets decisions saturates, and the words after the comparator
    falls silent have |D| = 0 with no valid decision, so none of them may be kept."""
    figures, failures = simulate(build(4), "+sigma_noise=0", "+silent_from=100")
    expect_clean(figures, failures)
    assert figures["resolved"] == 0
    assert figures["final_word"] == FIRST_WORD


def test_silent_comparator_unresolved(build):
    """A comparator whose outputs never form a valid pair gives no word a count, so resolved stays low."""
    figures, failures = simulate(build(4), "+comparator=silent")
    expect_clean(figures, failures)
    assert figures["resolved"] == 0


def flop_names(count, folder):
    """Names of the signals that Yosys infers as flip-flop outputs."""
    netlist = folder / f"dt_calibration_count{count}.json"
    run([tool("yosys"), "-q", "-p",
         f"read_verilog -sv {RTL}; chparam -set COUNT {count} dt_calibration; "
         f"hierarchy -top dt_calibration; proc; opt_clean; write_json {netlist}"])
    module = json.loads(netlist.read_text())["modules"]["dt_calibration"]
    flop_bits = set()
    for cell in module["cells"].values():
        if "dff" in cell["type"].lower():
            flop_bits.update(bit for bit in cell["connections"]["Q"] if isinstance(bit, int))
    return {name for name, net in module["netnames"].items()
            if not net["hide_name"] and flop_bits.intersection(net["bits"])}


def value_changes(vcd, scope):
    """Times of every value change of each variable in one VCD scope."""
    codes, changes, path, time = {}, {}, [], 0
    with open(vcd) as file:
        for line in file:
            words = line.split()
            if not words:
                continue
            if words[0] == "$scope":
                path.append(words[2])
            elif words[0] == "$upscope":
                path.pop()
            elif words[0] == "$var" and path and path[-1] == scope:
                codes[words[3]] = words[4]
                changes.setdefault(words[4], [])
            elif words[0].startswith("#"):
                time = int(words[0][1:])
            elif words[0][0] in "01xzXZ" and words[0][1:] in codes:
                changes[codes[words[0][1:]]].append((time, words[0][0]))
            elif words[0][0] in "bB" and len(words) == 2 and words[1] in codes:
                changes[codes[words[1]]].append((time, words[0][1:]))
    return changes


# After done the clock gate stops the logic's clock. Every flop must hold from then on,
# with the gate modelled as a latch and also with the clock left running.
@pytest.mark.parametrize("clocking", ["gated", "ungated"])
def test_idle_after_done(build, tmp_path, clocking):
    vcd = tmp_path / "idle.vcd"
    plusargs = [f"+vcd={vcd}"] + (["+ungated"] if clocking == "ungated" else [])
    figures, failures = simulate(build(4), *plusargs)
    expect_clean(figures, failures)

    flops = flop_names(4, tmp_path)
    for expected in ("a", "cal", "done", "resolved", "word", "next_word", "difference", "decided"):
        assert expected in flops, f"{expected} is not inferred as a flop: {sorted(flops)}"
    changes = value_changes(vcd, "dut")
    rises = [time for time, value in changes["done"] if value == "1"]
    assert len(rises) == 1
    for name in sorted(flops):
        assert name in changes, f"{name} is missing from the dump"
        late = [(time, value) for time, value in changes[name] if time > rises[0]]
        assert not late, f"{name} changed after done: {late[:4]}"

    # the clock must really have stopped or run on, or the check above proves nothing
    clock_after = [time for time, _ in changes["clk"] if time > rises[0]]
    if clocking == "gated":
        assert not clock_after
    else:
        assert len(clock_after) > 100


@pytest.mark.parametrize("count", [4, 64])
def test_synthesis(tmp_path, count):
    """Yosys maps the module with no latch and no undefined bit, generic and on sg13g2 cells."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / LIBERTY).is_file():
        pytest.fail("the sg13g2 Liberty file is not found under $PDK_ROOT")
    liberty = Path(pdk) / LIBERTY
    generic = tmp_path / "generic.json"
    mapped = tmp_path / "mapped.json"
    log = run([tool("yosys"), "-p",
               f"read_verilog -sv {RTL}; chparam -set COUNT {count} dt_calibration; "
               f"synth -top dt_calibration; check -assert; "
               f"select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*; "
               f"write_json {generic}; "
               f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; "
               f"stat -liberty {liberty}; write_json {mapped}"])
    assert "Found and reported 0 problems" in log

    for netlist in (generic, mapped):
        module = json.loads(netlist.read_text())["modules"]["dt_calibration"]
        for name, cell in module["cells"].items():
            for port, bits in cell["connections"].items():
                assert "x" not in bits and "z" not in bits, f"{name}.{port} has an undefined bit"
        for name, port in module["ports"].items():
            assert "x" not in port["bits"], f"port {name} has an undefined bit"

    cells = [cell["type"] for cell in
             json.loads(mapped.read_text())["modules"]["dt_calibration"]["cells"].values()]
    assert all(kind.startswith("sg13g2_") for kind in cells), sorted(set(cells))
    assert not [kind for kind in cells if kind.startswith(("sg13g2_dl", "sg13g2_lgcp"))]
    assert any(kind.startswith("sg13g2_dfrbp") for kind in cells)


def test_cosim_smoke(tmp_path):
    """The smoke deck runs the logic at COUNT = 4 in ngspice through d_cosim and Icarus."""
    vvp = tmp_path / "build" / "rtl" / "dt_calibration_count4.vvp"
    vvp.parent.mkdir(parents=True)
    run([tool("iverilog"), "-g2012", "-s", "dt_calibration", "-Pdt_calibration.COUNT=4",
         "-o", str(vvp), str(RTL)])
    deck = (ROOT / "benches" / "cosim" / "smoke.sp").read_text()
    assert "$ROOT/build/rtl/dt_calibration_count4.vvp" in deck
    title, body = deck.split("\n", 1)
    body = body.replace("$ROOT/", f"{tmp_path}/")
    (tmp_path / "smoke.sp").write_text(f"{title}\n.param vdd=1.2\n{body}")

    output = run([tool("ngspice"), "-b", "smoke.sp"], cwd=tmp_path)
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("done_ns", "cal_ns", "word", "resolved"):
        assert name in figures, f"the deck printed no {name}\n{output}"
    assert 1160.0 < figures["done_ns"] < 1160.5
    assert abs(figures["cal_ns"] - figures["done_ns"]) < 0.1
    assert figures["word"] == 0b0110_1100
    assert figures["resolved"] == 1
