# Tests of the regulator offset deck and of its ring line
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import offset_line  # noqa: E402

DECK = ROOT / "benches" / "regulator_offset.sp"
LEVELS = (0.90, 0.775, 0.65)
KNEES = (0.68, 0.62, 0.55)
RESISTANCES = (60.0, 80.0, 130.0)
ROUT = 0.1

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


def line_block(levels=LEVELS, knees=KNEES, resistances=RESISTANCES):
    listed = [" ".join(f"{value:g}" for value in values) for values in (levels, knees, resistances)]
    return "\n".join([offset_line.BEGIN, f"set levels = ( {listed[0]} )", f"set knees = ( {listed[1]} )",
                      f"set resistances = ( {listed[2]} )", offset_line.END])


def control_block(block):
    text = DECK.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    start = control.index(offset_line.BEGIN)
    stop = control.index(offset_line.END) + len(offset_line.END)
    return control[:start] + block + control[stop:]


def stand_in_deck(offset, slope, block):
    """A regulator whose source sits offset + slope (vctrl - 0.775) above vctrl, behind ROUT."""
    return f"""regulator offset check
Vctrl vctrl_source 0 0.775
Rctrl vctrl_source vctrl 10
Bout out 0 V = v(vctrl) + {offset} + {slope}*(v(vctrl) - 0.775)
Rout out vreg {ROUT}
Vknee ring_knee 0 0
Rline vreg ring_knee 1e12
{control_block(block)}
.end
"""


def run(tmp_path, deck):
    path = tmp_path / "offset_check.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env={**os.environ, "ROOT": str(ROOT)})
    figures = {name: float(value) for name, value in
               re.findall(r"^(reg_error_mv|cpu_s)\s*=\s*(\S+)", result.stdout, re.MULTILINE)}
    return result, figures


def expected(offset, slope):
    """Errors in mV at each level, with the line drawing its current through ROUT."""
    errors = []
    for level, knee, resistance in zip(LEVELS, KNEES, RESISTANCES):
        source = level + offset + slope * (level - 0.775)
        vreg = (source * resistance + knee * ROUT) / (resistance + ROUT)
        errors.append(1000 * (vreg - level))
    return errors


@needs_ngspice
@pytest.mark.parametrize("offset, slope", [(0.0, 0.02), (0.0, -0.02), (-0.003, 0.004), (0.002, 0.0)],
                         ids=["worst at 0.90 V", "worst at 0.65 V", "negative worst", "flat"])
def test_known_stand_in(tmp_path, offset, slope):
    print(f"offset deck on a regulator {offset * 1000:+.1f} mV off, {slope:+.3f} V/V over vctrl")
    result, figures = run(tmp_path, stand_in_deck(offset, slope, line_block()))
    assert result.returncode == 0, result.stdout[-2000:]
    errors = expected(offset, slope)
    printed = [float(value) for value in re.findall(r"error (\S+) mV", result.stdout)]
    assert printed == pytest.approx(errors, abs=2e-4)
    assert figures["reg_error_mv"] == pytest.approx(max(errors, key=abs), abs=2e-4)
    assert figures["cpu_s"] >= 0


def test_stand_in_catches_the_line():
    print("the line's drop through ROUT is a visible part of the stand-in's error")
    unloaded = [1000 * (0.002) for _ in LEVELS]
    assert all(abs(loaded - bare) > 0.05 for loaded, bare in zip(expected(0.002, 0.0), unloaded))


@needs_ngspice
@pytest.mark.parametrize("case", ["level missing", "resistance not positive"])
def test_bad_line_gives_no_figure(tmp_path, case):
    print(f"offset deck with a line whose {case}")
    block = {
        "level missing": line_block(levels=LEVELS[:2]),
        "resistance not positive": line_block(resistances=(60.0, -80.0, 130.0)),
    }[case]
    result, figures = run(tmp_path, stand_in_deck(0.0, 0.02, block))
    assert result.returncode != 0
    assert "reg_error_mv" not in figures


FIT_LOG = """regulator: band 5 for 900 MHz at the preset 0.79103 V
regulator: ring at vctrl 0.90 V: 0.004 A at 0.9 V, 50 Ohm, period 7e-10 s
regulator: ring at vctrl 0.775 V: 0.002 A at 0.775 V, 80 Ohm, period 1.2e-09 s
regulator: ring at vctrl 0.65 V: 0.0008 A at 0.65 V, 125 Ohm, period 2.4e-09 s
"""


def test_read_fits_known():
    print("knees from current, vreg and resistance of each fit")
    fits = offset_line.read_fits(FIT_LOG)
    assert [level for level, _, _ in fits] == ["0.90", "0.775", "0.65"]
    assert [knee for _, knee, _ in fits] == pytest.approx([0.7, 0.615, 0.55])
    assert [resistance for _, _, resistance in fits] == [50, 80, 125]


def test_read_fits_any_order():
    print("fits listed from the low level up give the same line")
    lines = FIT_LOG.splitlines()
    assert offset_line.read_fits("\n".join([lines[0]] + lines[:0:-1])) == offset_line.read_fits(FIT_LOG)


@pytest.mark.parametrize("case", ["level missing", "garbled number", "negative current", "level twice", "empty"])
def test_read_fits_refuses(case):
    print(f"ring fits with {case}")
    lines = FIT_LOG.splitlines()
    text = {
        "level missing": "\n".join(lines[:3]),
        "garbled number": FIT_LOG.replace("0.002 A", "0.0o2 A"),
        "negative current": FIT_LOG.replace("0.0008 A", "-0.0008 A"),
        "level twice": FIT_LOG + lines[2] + "\n",
        "empty": "",
    }[case]
    with pytest.raises(ValueError):
        offset_line.read_fits(text)


def test_deck_line_fitted_on_these_blocks():
    print("the offset deck's ring line names the digest of the blocks as they are")
    named = offset_line.deck_digest(DECK.read_text())
    assert named == offset_line.blocks_digest(), (
        "the blocks changed since the ring line was fitted: rerun `signoff sim signoff/shrike.toml regulator "
        "--corner tt` and `python3 benches/offset_line.py RUN_LOG --commit C`")


def test_digest_follows_each_block(tmp_path):
    print("a changed block changes the digest")
    for name in offset_line.SOURCES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    before = offset_line.blocks_digest(tmp_path)
    assert before == offset_line.blocks_digest()
    for name in offset_line.SOURCES:
        original = (tmp_path / name).read_text()
        (tmp_path / name).write_text(original + "\n")
        assert offset_line.blocks_digest(tmp_path) != before, name
        (tmp_path / name).write_text(original)


def test_write_replaces_the_block(tmp_path):
    print("writing a line replaces only the block between the markers")
    log = tmp_path / "run.log"
    log.write_text(FIT_LOG)
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.control\n{line_block()}\nop\n.endc\n")
    offset_line.write(log, "abc1234", deck)
    text = deck.read_text()
    assert "set knees = ( 0.7 0.615 0.55 )" in text
    assert "on commit abc1234" in text
    assert text.startswith("title\n.control\n") and text.endswith("op\n.endc\n")
    assert offset_line.deck_digest(text) == offset_line.blocks_digest()
