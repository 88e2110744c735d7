import pytest

from rx315 import sequencer_flow as sf
from rx315.sequencer_flow import FlowError

SLOW_REPORT = """\
                             99.906   data required time
                            -76.021   data arrival time
---------------------------------------------------------------------------
                             23.885   slack (MET)


Group                                  Slack
--------------------------------------------
No paths found.

worst slack max 9.3860
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 10 violations.
[INFO DRT-0199]   Number of violations = 10.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {first}.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 0 net violations.
"""

ITEM = """\
  <item>
   <tags/>
   <category>'{rule}'</category>
   <cell>rx_seq</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (0,0;0,5)|(0.1,5;0.1,0)</value>
   </values>
  </item>
"""

DATABASE = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <categories>
  <category>
   <name>m1.1</name>
   <description>m1.1 : min. m1 width : 0.14um</description>
  </category>
 </categories>
 <items>
{items} </items>
</report-database>
"""

DECK = """\
deep

# use 4 cpu cores
threads(4)
verbose(true)
"""


def test_setup_slack():
    assert sf.worst_slack(SLOW_REPORT, "max") == pytest.approx(9.386)


def test_negative_hold_slack():
    assert sf.worst_slack("worst slack min -0.0421\n", "min") == pytest.approx(-0.0421)


def test_slack_of_the_other_side_fails():
    with pytest.raises(FlowError):
        sf.worst_slack(SLOW_REPORT, "min")


@pytest.mark.parametrize("report", [
    "",
    "worst slack max\n",
    "worst slack max 9.38ns\n",
    "worst slack max INF\n",
    "worst slack max 1.0\nworst slack max 2.0\n",
])
def test_missing_or_garbled_slack_fails(report):
    with pytest.raises(FlowError):
        sf.worst_slack(report, "max")


@pytest.mark.parametrize("first, last", [(3, 1), (1, 3)])
def test_router_count_is_the_last(first, last):
    assert sf.router_violations(ROUTE_LOG.format(first=first, last=last)) == last


def test_router_count_missing_fails():
    with pytest.raises(FlowError):
        sf.router_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_items_counted():
    items = ITEM.format(rule="m1.1") * 2 + ITEM.format(rule="m1.2")
    assert sf.drc_violations(DATABASE.format(items=items)) == 3


def test_clean_drc():
    assert sf.drc_violations(DATABASE.format(items="")) == 0


@pytest.mark.parametrize("report", [
    "",
    "DRC not supported on this platform\n",
    DATABASE.format(items="").replace("</report-database>", ""),
    DATABASE.format(items="").replace(" <items>\n </items>\n", ""),
])
def test_missing_or_garbled_drc_fails(report):
    with pytest.raises(FlowError):
        sf.drc_violations(report)


def test_deck_on_one_thread():
    single = sf.one_thread_deck(DECK)
    assert "threads(1)\n" in single
    assert "threads(4)" not in single


@pytest.mark.parametrize("deck", ["deep\n", DECK + "threads(2)\n"])
def test_deck_without_one_thread_setting_fails(deck):
    with pytest.raises(FlowError):
        sf.one_thread_deck(deck)


def test_unset_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(FlowError):
        sf.environment("SIGNOFF_DIR")


def test_missing_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(FlowError):
        sf.environment("SIGNOFF_DIR")


def test_failed_step_fails(tmp_path):
    with pytest.raises(FlowError, match="status 3"):
        sf.run(["sh", "-c", "echo routed; exit 3"], tmp_path, tmp_path / "step.log", 10)


def test_step_past_its_time_fails(tmp_path):
    with pytest.raises(FlowError, match="ran past"):
        sf.run(["sleep", "30"], tmp_path, tmp_path / "step.log", 0.2)
