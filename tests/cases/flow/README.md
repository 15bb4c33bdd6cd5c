Inputs of tests/test_flow_report.py, written for those tests in the layout of
the stock OpenROAD flow's reports and metrics (6_finish.rpt, 6_report.json,
5_2_route.json, 5_2_route.log, 5_route_drc.rpt), cut down to what
flow/report.py reads.
- clean: the figures of this project's own routed logic (setup 4.38 ns at the
  slow corner, hold 0.10 ns at the fast corner, no routing violations).
- worst_first, worst_last: unequal slacks at both corners, the worst path
  listed first in one and last in the other.
