# ------------------------------------------------------------------------------
# test_cace_agreement.py    CACE against signoff sim on the same netlist
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from hokvane.cace import agreement
from hokvane.cace.agreement import AgreementError

ROOT    = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "doc" / "cace"
HEADER  = "row,corner,frf_ghz,value,unit"

TYPICAL = [
    ("conversion_gain", "0.6", 9.9826, "dB"),
    ("rf_feedthrough", "0.6", -64.0352, "dB"),
    ("noise_figure", "0.6", 3.9181, "dB"),
    ("iip3", "0.6", 2.3182, "dBm"),
    ("s11", "", -12.8277, "dB"),
    ("supply_current", "", 8.0715, "mA"),
]


def write(path, entries, note="# a record"):
    lines = [note, HEADER] + [f"{row},{corner},{frf},{value},{unit}"
                              for row, corner, frf, value, unit in entries]
    path.write_text("\n".join(lines) + "\n")
    return path


def typical(**moved):
    return [(row, "typical", frf, value + moved.get(row, 0), unit) for row, frf, value, unit in TYPICAL]


def compared(tmp_path, ours, theirs):
    return agreement.compare(agreement.read_record(write(tmp_path / "cace.csv", ours)),
                             agreement.read_record(write(tmp_path / "signoff.csv", theirs)))


def status(lines, row):
    return next(line[-1] for line in lines if line[0][0] == row)

# ------------------------------------------------------------------------------
# The committed records of make datasheet
# ------------------------------------------------------------------------------

def test_cace_agrees_with_signoff_sim():
    lines = agreement.compare(agreement.read_record(RECORDS / agreement.CACE_RECORD),
                              agreement.read_record(RECORDS / agreement.SIGNOFF_RECORD))
    off = [line for line in lines if not line[-1]]
    assert not off, off
    assert {line[0][0] for line in lines} == set(agreement.REQUIRED)


def test_committed_records_name_their_run():
    for name in (agreement.CACE_RECORD, agreement.SIGNOFF_RECORD):
        note = (RECORDS / name).read_text().splitlines()[0]
        assert "make datasheet" in note and "commit" in note and "hokvane.cace.report" in note

# ------------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------------

def test_just_inside_and_just_past_a_tenth_of_a_db(tmp_path):
    assert status(compared(tmp_path, typical(conversion_gain=0.0999), typical()), "conversion_gain")
    assert not status(compared(tmp_path, typical(conversion_gain=0.1001), typical()), "conversion_gain")
    assert not status(compared(tmp_path, typical(noise_figure=-0.1001), typical()), "noise_figure")


def test_iip3_takes_three_tenths(tmp_path):
    assert status(compared(tmp_path, typical(iip3=0.2999), typical()), "iip3")
    assert not status(compared(tmp_path, typical(iip3=-0.3001), typical()), "iip3")


def test_current_is_compared_by_its_ratio(tmp_path):
    inside = 8.0715 * (10 ** (0.0999 / 20) - 1)
    past = 8.0715 * (10 ** (0.1001 / 20) - 1)
    assert status(compared(tmp_path, typical(supply_current=inside), typical()), "supply_current")
    assert not status(compared(tmp_path, typical(supply_current=past), typical()), "supply_current")
    assert not status(compared(tmp_path, typical(), typical(supply_current=past)), "supply_current")


def test_cli_fails_on_a_point_off(tmp_path, capsys):
    write(tmp_path / agreement.CACE_RECORD, typical(s11=0.2))
    write(tmp_path / agreement.SIGNOFF_RECORD, typical())
    assert agreement.main([str(tmp_path)]) == 1
    assert "OFF" in capsys.readouterr().out
    write(tmp_path / agreement.CACE_RECORD, typical())
    assert agreement.main([str(tmp_path)]) == 0

# ------------------------------------------------------------------------------
# Missing and garbled records
# ------------------------------------------------------------------------------

def test_missing_record_fails(tmp_path, capsys):
    write(tmp_path / agreement.CACE_RECORD, typical())
    assert agreement.main([str(tmp_path)]) == 1
    assert "no such record" in capsys.readouterr().err


def test_point_missing_from_cace_fails(tmp_path):
    with pytest.raises(AgreementError, match="CACE record has no iip3 typical 0.6"):
        compared(tmp_path, [entry for entry in typical() if entry[0] != "iip3"], typical())


def test_row_missing_at_typical_fails(tmp_path):
    theirs = [entry for entry in typical() if entry[0] != "s11"] + [("s11", "slow", "", -12.0, "dB")]
    with pytest.raises(AgreementError, match="no s11 at typical"):
        compared(tmp_path, typical(), theirs)


def test_unit_that_differs_fails(tmp_path):
    ours = [entry if entry[0] != "iip3" else entry[:4] + ("dB",) for entry in typical()]
    with pytest.raises(AgreementError, match="unit dB against dBm"):
        compared(tmp_path, ours, typical())


def test_current_that_is_not_positive_fails(tmp_path):
    with pytest.raises(AgreementError, match="ratio"):
        compared(tmp_path, typical(supply_current=-8.0715), typical())


@pytest.mark.parametrize("text, message", [
    ("", "no note line"),
    ("row,corner,frf_ghz,value,unit\n", "no note line"),
    ("# note\nrow,corner,value,unit\n", "header"),
    ("# note\n" + HEADER + "\n", "no values"),
    ("# note\n" + HEADER + "\niip3,typical,0.6,2.3\n", "4 fields"),
    ("# note\n" + HEADER + "\niip3,typical,0.6,high,dBm\n", "no number"),
    ("# note\n" + HEADER + "\niip3,typical,0.6,inf,dBm\n", "not finite"),
    ("# note\n" + HEADER + "\niip3,,0.6,2.3,dBm\n", "no row or no corner"),
    ("# note\n" + HEADER + "\niip3,typical,0.6,2.3,dBm\niip3,typical,0.60,2.4,dBm\n", "twice"),
    ("\x00\x01binary", "no note line"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "record.csv"
    path.write_text(text)
    with pytest.raises(AgreementError, match=message):
        agreement.read_record(path)


def test_table_marks_a_point_off(tmp_path):
    lines = compared(tmp_path, typical(iip3=0.31), typical())
    text = agreement.render(lines, "a run")
    assert "   * - iip3\n     - typical 0.6 GHz\n     - 2.3182 dBm\n     - 2.6282 dBm\n" \
           "     - +0.3100 dB, off\n     - 0.3 dB" in text
    assert "   * - s11\n     - typical\n" in text
