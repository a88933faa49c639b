# ============================================================================
# test_flow.tcl : cases for the report readers of flow/ctrl.tcl
# ============================================================================

source [file join $root flow ctrl.tcl]
set cases [file join $root tests cases]

# worst of setup and hold, each corner
check slack_slow          {flow::corner_slack [file join $cases flow_corners_ok.rpt] slow} 0.676 1e-9
check slack_fast          {flow::corner_slack [file join $cases flow_corners_ok.rpt] fast} 0.208 1e-9
check slack_hold_violated {flow::corner_slack [file join $cases flow_corners_violated.rpt] slow} -0.150 1e-9
check slack_setup_worse   {flow::corner_slack [file join $cases flow_corners_violated.rpt] fast} 0.050 1e-9
check_error slack_missing_report  {flow::corner_slack [file join $cases no_such.rpt] slow} *missing*
check_error slack_missing_section {flow::corner_slack [file join $cases flow_corners_no_fast.rpt] fast} {*0 sections*}
check_error slack_one_path        {flow::corner_slack [file join $cases flow_corners_one_path.rpt] fast} {*1 slacks*}
check_error slack_garbled         {flow::corner_slack [file join $cases flow_corners_garbled.rpt] fast} {*not a number*}
check_error slack_swapped_corner  {flow::corner_slack [file join $cases flow_corners_swapped.rpt] fast} {*corner slow stands in*}

# detailed-route violations, confirmed by the route log
check drc_clean {flow::drc_count [file join $cases flow_drc_empty.rpt] [file join $cases flow_route_clean.txt]} 0
check drc_two   {flow::drc_count [file join $cases flow_drc_two.rpt] [file join $cases flow_route_dirty.txt]} 2
check_error drc_disagree      {flow::drc_count [file join $cases flow_drc_empty.rpt] [file join $cases flow_route_dirty.txt]} {*lists 0 violations, the route log 2*}
check_error drc_no_log_count  {flow::drc_count [file join $cases flow_drc_empty.rpt] [file join $cases flow_route_no_counts.txt]} {*no count of violations*}
check_error drc_missing       {flow::drc_count [file join $cases no_such.rpt] [file join $cases flow_route_clean.txt]} *missing*

# antenna nets after the last check
check antenna_clean {flow::antenna_count [file join $cases flow_route_clean.txt]} 0
check antenna_last  {flow::antenna_count [file join $cases flow_route_dirty.txt]} 1
check_error antenna_no_check {flow::antenna_count [file join $cases flow_route_no_counts.txt]} {*no antenna check*}

# derate in the final constraints
check derate_ok {flow::check_derate [file join $cases flow_final.sdc]} ok
check_error derate_no_late  {flow::check_derate [file join $cases flow_no_late.sdc]}      {*no late derate*}
check_error derate_wrong    {flow::check_derate [file join $cases flow_wrong_derate.sdc]} {*no late derate of 1.05*}
check_error derate_swapped  {flow::check_derate [file join $cases flow_early_late.sdc]}   {*no early derate*}
