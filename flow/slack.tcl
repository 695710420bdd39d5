# ---------------------------------------------------------------------------
# slack.tcl: worst slack of the routed controller at one Liberty corner
# ---------------------------------------------------------------------------
# openroad -no_init -exit flow/slack.tcl, with LIB, ODB, SPEF, SDC and OUT in the environment.
# One corner a session, 5 % derate early and late on cells and nets.

read_liberty $::env(LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# record
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap} -digits 4 > $::env(OUT).max.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap} -digits 4 > $::env(OUT).min.rpt
check_setup -verbose > $::env(OUT).check.rpt

# parasitics: every driver annotated but for those with no load
set block [ord::get_db_block]
report_parasitic_annotation -report_unannotated > $::env(OUT).annotation.rpt
set f [open $::env(OUT).annotation.rpt]
foreach line [split [read $f] "\n"] {
  if {[regexp {^\s+(\S+)$} $line -> name]} {
    set term [$block findBTerm $name]
    if {$term eq "NULL" && [regexp {^(.+)/([^/]+)$} $name -> inst_name pin_name]} {
      set inst [$block findInst $inst_name]
      if {$inst ne "NULL"} { set term [$inst findITerm $pin_name] }
    }
    set loads unknown
    if {$term ne "NULL"} {
      set loads 0
      set net [$term getNet]
      if {$net ne "NULL"} {
        foreach iterm [$net getITerms] {
          if {[$iterm getIoType] ne "OUTPUT"} { incr loads }
        }
        foreach bterm [$net getBTerms] {
          if {[$bterm getIoType] ne "INPUT"} { incr loads }
        }
      }
    }
    puts "unannotated $name loads $loads"
  }
}
close $f

# kit cells of the RTL, as placed
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if {[regexp {(^|[./])u_cg$|g_out[23]} $name]} {
    puts "kit_cell [$inst getName] [[$inst getMaster] getName]"
  }
}

# size
set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller]} { incr cells }
}
set die [$block getDieArea]
set core [$block getCoreArea]
puts "size cells $cells die [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]\
 core [ord::dbu_to_microns [$core dx]] [ord::dbu_to_microns [$core dy]]"

# figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
