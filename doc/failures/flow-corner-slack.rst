Slack of one corner in OpenROAD
===============================

``report_worst_slack -corner`` is not a flag in OpenROAD 26Q2 (STA-0562).
The slack of each corner of the routed correlator is read with
``report_checks -corner NAME -format end``. The flow bench itself prints the
worst over both corners from the flow's own metrics.
