"""girnel.vcd on VCD text written here in eprvcd's form: known change times, a strobe counted on
clock edges, and missing or garbled input, which must fail."""
import pytest

from girnel import measure, vcd

TEXT = """$date December 24, 2026 $end
$version ngspice 45 $end
$timescale 1 ps $end
$var wire 1 ! vote_d $end
$var wire 1 " done_d $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#853384
1!
#953308
0!
#1053384
1!
#1253308
0!
#1300000
1"
"""


def test_changes_known_times_and_values():
    found = vcd.changes(TEXT, "vote_d")
    assert found[0] == (0.0, 0)
    assert [bit for _, bit in found] == [0, 1, 0, 1, 0]
    assert found[1][0] == pytest.approx(853.384e-9)
    assert found[4][0] == pytest.approx(1253.308e-9)
    assert vcd.changes(TEXT, "done_d")[-1] == (pytest.approx(1.3e-6), 1)


def test_strobe_held_two_clocks_counts_twice():
    t, v = vcd.step_waveform(vcd.changes(TEXT, "vote_d"), 2e-6, high=1.2)
    # clock edges 100 ns apart; the second strobe spans the edges at 1.15 and 1.25 us
    edges = [0.95e-6, 1.15e-6, 1.25e-6, 1.35e-6]
    assert measure.strobed_edges(t, v, 0.6, edges) == [0.95e-6, 1.15e-6, 1.25e-6]


@pytest.mark.parametrize("broken, says", [
    (TEXT.replace("vote_d", "vote"), "no one-bit signal"),
    (TEXT.replace("$timescale 1 ps $end", ""), "no timescale"),
    (TEXT.replace("#953308", "#95x308"), "bad time"),
    (TEXT.replace("1!\n#1253308", "x!\n#1253308"), "unknown"),
])
def test_missing_or_garbled_input_fails(broken, says):
    with pytest.raises(measure.MeasureError, match=says):
        vcd.changes(broken, "vote_d")


def test_waveform_must_end_after_the_last_change():
    with pytest.raises(measure.MeasureError):
        vcd.step_waveform(vcd.changes(TEXT, "vote_d"), 1.0e-6)
