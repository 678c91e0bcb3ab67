# ------------------------------------------------------------------
# final_report.tcl  Worst slack of the routed logic by corner
# ------------------------------------------------------------------
# The flow's own report gives the worst slack over both corners. Each
# check is reported again for one corner at a time, on the same
# parasitics, and every pairing of check and corner is judged.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]

foreach {check corner side} {
    setup slow max
    hold  fast min
    setup fast max
    hold  slow min
} {
    set stream [open $corner_report a]
    puts $stream "== $check $corner"
    close $stream
    report_checks -path_delay $side -scenes $corner -format end -digits 4 >> $corner_report
}
