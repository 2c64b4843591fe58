# =============================================================================
# test_flow.py  Report parsing of the flow bench
# =============================================================================

import json

import pytest

from benches import flow

REPORT = '''\
Startpoint: _70_ (rising edge-triggered flip-flop clocked by clk)
                                  0.05   slack (MET)

worst slack max {setup}
worst slack min {hold}
'''

METRICS = {
    'detailedroute__route__drc_errors__iter:0': 72,
    'detailedroute__route__drc_errors': 0,
    'detailedroute__antenna__violating__nets': 0,
    'detailedroute__antenna_diodes_count': 0,
}


# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

def test_known_report():
    text = REPORT.format(setup='0.0528', hold='0.2048')
    assert flow.worst_slack(text, 'max') == pytest.approx(0.0528)
    assert flow.worst_slack(text, 'min') == pytest.approx(0.2048)


def test_negative_slack():
    text = REPORT.format(setup='-0.1110', hold='-0.0030')
    assert flow.worst_slack(text, 'max') == pytest.approx(-0.111)
    assert flow.worst_slack(text, 'min') == pytest.approx(-0.003)


@pytest.mark.parametrize('text', [
    '',
    'worst slack min 0.2\n',
    REPORT.format(setup='0.05', hold='0.2') + 'worst slack max 0.04\n',
    REPORT.format(setup='0.0.5', hold='0.2'),
    REPORT.format(setup='INF', hold='0.2'),
    REPORT.format(setup='1e30', hold='0.2'),
])
def test_garbled_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, 'max')


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / 'slack_slow.rpt')


# -----------------------------------------------------------------------------
# Route
# -----------------------------------------------------------------------------

def test_known_metrics():
    assert flow.route_violations(json.dumps(METRICS)) == 0
    assert flow.route_violations(json.dumps(dict(METRICS, **{
        'detailedroute__route__drc_errors': 3,
        'detailedroute__antenna__violating__nets': 2}))) == 5


@pytest.mark.parametrize('text', [
    '',
    '{"detailedroute__route__drc_errors": 0',
    '[0]',
    json.dumps({'detailedroute__antenna__violating__nets': 0}),
    json.dumps(dict(METRICS, detailedroute__route__drc_errors='0')),
    json.dumps(dict(METRICS, detailedroute__route__drc_errors=-1)),
])
def test_garbled_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)
