# Slack at each corner not reported by the figures script

The first version of `flow/figures.tcl` asked for the worst slack at each corner with
`report_worst_slack -max -corner slow` and stopped with `[ERROR STA-0562] report_worst_slack -corner is
not a known keyword or flag`, after the flow itself had finished.

The timer in the installed OpenROAD names its corners scenes. Its `report_worst_slack` takes only `-min`,
`-max` and `-digits` and reports the worst over every scene, as the flow's own final report does, so
neither gives the slack of one corner.

Fix: the script prints `report_checks -path_delay max` (and `min`) with `-scenes slow` or `-scenes fast`
and `-format slack_only`, one table of path groups for each check and corner, and `report_power` takes
`-scene typ`. The worst of these tables agreed with the flow's final report and metrics (1.88 ns setup,
0.0655 ns hold).
