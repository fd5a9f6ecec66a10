# Crossings: each short bench at each crossing corner
# Usage: tclsh crossings/crossings.tcl CONFIG OUTDIR ?BENCHES? ?CORNERS?
# Runs `signoff sim` one bench at one corner at a time and writes OUTDIR/table.md.
# With CROSSINGS_TABLE_ONLY=1 it writes the table from the logs already in OUTDIR.

lassign $argv config outdir only_benches only_corners
file mkdir $outdir/logs

# Figures shown in the table (others stay in the logs)
set shown {
    ac            {f3db_hz gain_1hz}
    stab          {pm_imp_deg pm_volt_deg loop_gain_imp_db loop_gain_volt_db}
    noise         {vn_uv}
    lvlshift_safe {safe_max_v follow_ok collapse_max_v}
    trim          {pretrim_mv trim_code offset_mv}
    core_dc       {gm_ratio_pct pretrim_mv out_v}
    div_dc        {ratio_error_pct}
    dac           {trim_lsb_mv trim_range_mv gain_in}
    cmp           {cmp_offset_mv}
    step          {step_ua timeout_ms off_na}
    hold          {hold_loss_pct hold_offset_mv vr_v}
}

# Read corner and bench names from the configuration
set corners {}
set benches {}
set section ""
set f [open $config]
foreach line [split [read $f] \n] {
    if {[regexp {^\[\[(\w+)\]\]} $line -> section]} continue
    if {[regexp {^\[} $line]} { set section ""; continue }
    if {[regexp {^name = "([^"]+)"} $line -> name]} {
        if {$section eq "corner"} { lappend corners $name }
        if {$section eq "bench"} { lappend benches $name }
    }
}
close $f
if {$only_benches ne ""} { set benches $only_benches }
if {$only_corners ne ""} { set corners $only_corners }

set table [open $outdir/table.md w]
puts $table "| crossing | bench | figures | rows |"
puts $table "|---|---|---|---|"

foreach corner $corners {
    foreach bench $benches {
        # Run one bench at one corner, nominal sample only
        set log $outdir/logs/$corner.$bench.log
        set command [list signoff sim $config $bench --corner $corner --samples 0]
        set runlog build/signoff/[file rootname [file tail $config]].sim.$bench/spec/$bench/$corner/run.log
        set failed 0
        set seconds 0
        if {![info exists env(CROSSINGS_TABLE_ONLY)]} {
            puts "crossings: $bench at $corner"
            set start [clock seconds]
            set failed [catch {exec {*}$command > $log 2>@1}]
            set seconds [expr {[clock seconds] - $start}]

            # Keep ngspice's own log beside signoff's
            if {[file exists $runlog]} { file copy -force $runlog $outdir/logs/$corner.$bench.run.log }
        }
        if {![file exists $log]} continue
        set spice ""
        if {[file exists $outdir/logs/$corner.$bench.run.log]} {
            set f [open $outdir/logs/$corner.$bench.run.log]
            set spice [read $f]
            close $f
        }

        # Parse figures and row verdicts
        set f [open $log]
        set text [read $f]
        close $f
        set figures {}
        set problem ""
        set rows {}
        foreach line [split $text \n] {
            if {[string first "$bench $corner: " $line] == 0} {
                set body [string range $line [string length "$bench $corner: "] end]
                if {[regexp {^(\w+=\S+)(, \w+=\S+)*$} $body]} {
                    foreach pair [split [string map {", " \x01} $body] \x01] {
                        lassign [split $pair =] name value
                        dict set figures $name $value
                    }
                } else {
                    # Take what ngspice printed before the failure
                    regsub {;? see build/\S+$} $body "" problem
                    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)$} $spice] {
                        dict set figures $name $value
                    }
                }
            } elseif {[regexp {^row (\w+), ([^:]+?)(?: on the schematic)?(?::|$)} $line -> row status]} {
                lappend rows "$row $status"
            }
        }

        # Keep the shown figures, or all of them for a bench not listed
        set names [expr {[dict exists $shown $bench] ? [dict get $shown $bench] : [dict keys $figures]}]
        set cells {}
        foreach name $names {
            if {![dict exists $figures $name]} continue
            set value [dict get $figures $name]
            if {[string is double -strict $value]} { set value [format %.5g $value] }
            lappend cells "$name $value"
        }
        if {$problem ne ""} { lappend cells "run failed: $problem" }
        if {$failed && $problem eq "" && [dict size $figures] == 0} {
            lappend cells "run failed: [lindex [split [string trim $text] \n] end]"
        }
        if {[llength $rows] == 0} { lappend rows "no row" }
        regsub -all {\|} [join $cells "; "] {\\|} cells
        puts $table "| $corner | $bench | $cells | [join $rows {; }] |"
        flush $table
        puts "crossings: $bench at $corner done in $seconds s: [join $rows {; }]"
    }
}
close $table
puts "crossings: table in $outdir/table.md"
