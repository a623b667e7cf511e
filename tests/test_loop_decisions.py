# ============================================================================
# test_loop_decisions.py    loop-model decisions that the controller bench reads
# ============================================================================

import importlib.util
import pathlib
import re
import subprocess

import pytest

from model import loop, wire

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tb" / "loop_decisions.py"

spec = importlib.util.spec_from_file_location("loop_decisions", SCRIPT)
loop_decisions = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_decisions)


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

def test_packing_puts_the_first_bit_lowest():
    assert loop_decisions.words([1, 0, 1] + [0] * 61 + [0, 1] + [0] * 62) == [5, 2]


def test_known_answer_off_the_midpoint():
    # At 44 degrees a quarter of the periods take the 47-degree reference;
    # inverted decisions would give three quarters.
    ticks, count, decisions, polarities = loop_decisions.conversion(1024, 44.0)
    assert ticks == [541, 558]
    assert 43 + 4 * count / 1024 == pytest.approx(44.0, abs=0.05)
    assert sum(decisions[:1023]) == count
    assert len(decisions) == len(polarities) == 1024


def test_count_and_polarities_follow_the_model():
    ticks, count, decisions, polarities = loop_decisions.conversion(64, 45.5)
    delays = [wire.tick_delay(tick) for tick in ticks]
    detector = loop.Detector(loop.FrontEnd(loop.Readout(), 45.5), delays)
    assert count == detector.run(64)
    # the first counted period is the third use of the 43-degree reference
    assert polarities[0] == 1
    # each reference flips its own polarity on every use
    references = [0] + decisions[:63]
    for reference in (0, 1):
        used = [polarity for index, polarity in zip(references, polarities) if index == reference]
        assert all(first != second for first, second in zip(used, used[1:]))


def test_periods_must_fill_whole_words():
    with pytest.raises(ValueError):
        loop_decisions.conversion(100, 45.0)


def test_committed_file_is_the_generators():
    committed = loop_decisions.OUT.read_text()
    generated = loop_decisions.format_file(16384, 45.0, *loop_decisions.conversion(16384, 45.0))
    assert committed == generated


# ----------------------------------------------------------------------------
# The bench's reader
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("bench") / "heiss_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "heiss_ctrl_tb.sv"),
                    str(ROOT / "rtl" / "heiss_ctrl.sv")], check=True, stderr=subprocess.DEVNULL)
    return image


def read_failures(bench, path):
    done = subprocess.run(["vvp", "-n", str(bench), "+decisions_only", f"+decisions={path}"],
                          capture_output=True, text=True, check=True)
    found = re.findall(r"^failures = (\d+)$", done.stdout, re.M)
    assert len(found) == 1, done.stdout
    return int(found[0])


def test_bench_reads_the_committed_file(bench):
    assert read_failures(bench, loop_decisions.OUT) == 0


def test_bench_fails_on_a_missing_file(bench, tmp_path):
    assert read_failures(bench, tmp_path / "nothing.hex") == 1


@pytest.mark.parametrize("damage", ["digit", "short", "count", "periods"])
def test_bench_fails_on_a_garbled_file(bench, tmp_path, damage):
    lines = loop_decisions.OUT.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if not line.startswith("#"))
    if damage == "digit":
        lines[first + 10] = lines[first + 10][:15] + "g"
    elif damage == "short":
        del lines[-1]
    elif damage == "count":
        lines[first + 1] = f"{int(lines[first + 1], 16) + 1:016x}"
    else:
        lines[first] = f"{8192:016x}"
    path = tmp_path / "garbled.hex"
    path.write_text("\n".join(lines) + "\n")
    assert read_failures(bench, path) == 1
