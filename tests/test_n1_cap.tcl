# ------------------------------------------------------------------------------
# test_n1_cap.tcl: tests of the N1 capacitance bench
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] report.tcl]

# ---- setting ----

namespace eval n1 {
    variable here      [file dirname [file normalize [info script]]]
    variable root      [file dirname $here]
    variable bench     [file join $root benches n1_cap.tcl]
    variable cases     [file join $here cases]
    variable tclsh     [info nameofexecutable]
    variable ngspice   ngspice
    variable timeout   300
    variable temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    variable folder    [file join $temporary refbuf_n1_cap_[pid]]
    variable names     {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SPICE_USERINIT_DIR}

    # fF; the figures are printed to six digits
    variable tolerance 1e-3

    # the kit run against an AC measurement of the same node, relative
    variable kit_tolerance 0.005
}

file mkdir $n1::folder
report::start $n1::folder known_misses_n1.txt

source $n1::bench

# ---- running ----

namespace eval n1 {
    namespace import ::report::tail ::report::refuse
}

proc n1::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc n1::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc n1::case {name} {
    variable cases
    return [file join $cases $name.spice]
}

# One program run with the given environment: exit code, standard output and error
proc n1::run {command settings} {
    variable names
    variable timeout
    variable folder
    set saved [array get ::env]
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set limiter [auto_execok timeout]
    if {$limiter ne ""} {
        set command [list {*}$limiter $timeout {*}$command]
    }
    set errors [file join $folder stderr.txt]
    set code 0
    if {[catch {exec {*}$command 2> $errors} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} {
            unset ::env($name)
        }
    }
    array set ::env $saved
    set stderr [expr {[file exists $errors] ? [read_text $errors] : ""}]
    return [dict create code $code output $output stderr $stderr]
}

# The bench on one netlist: its figures and plain lines
proc n1::bench_run {netlist {arguments -netlist-only} {settings {}}} {
    variable tclsh
    variable bench
    set result [run [list $tclsh $bench {*}$arguments] \
        [list SIGNOFF_NETLIST $netlist {*}$settings]]
    set figures {}
    set lines {}
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    return [dict merge $result [dict create figures $figures lines $lines]]
}

# ---- checks ----

proc n1::expect_figure {run name want {tolerance {}}} {
    if {$tolerance eq {}} {
        set tolerance $n1::tolerance
    }
    if {[dict get $run code] != 0} {
        error "exit code [dict get $run code]\n[tail $run]"
    }
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        error "$name missing; expected $want\n[tail $run]"
    }
    set got [dict get $figures $name]
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        error "$name = $got; expected $want +- $tolerance\n[tail $run]"
    }
}

proc n1::expect_lines {run want} {
    set got [lsearch -all -inline [dict get $run lines] "n1 device *"]
    set want [lrange $want 0 end]
    if {$got ne $want} {
        error "device lines\n  [join $got "\n  "]\nexpected\n  [join $want "\n  "]\n[tail $run]"
    }
}

proc n1::near {got want tolerance label} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        error "$label = $got; expected $want +- $tolerance"
    }
}

# ---- kit ----

# Header and ngspice start-up file for a run at tt, 3.3 V, 27 C
proc n1::kit_setting {folder} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set models [file join $kit models]
    set osdi [glob -nocomplain -directory [file join $kit osdi] *.osdi]
    if {$osdi eq {}} {
        error "no OSDI models under $kit"
    }
    file mkdir $folder
    set header [file join $folder header.spice]
    write_text $header [join [list \
        ".lib [file join $models cornerMOShv.lib] mos_tt" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".temp 27" \
        ".param vdd=3.3" ""] \n]
    set init [list "set num_threads=1" "set ng_nomodcheck"]
    foreach path [lsort $osdi] {
        lappend init "osdi $path"
    }
    write_text [file join $folder .spiceinit] "[join $init \n]\n"
    return [list SIGNOFF_HEADER $header SIGNOFF_DIR $folder SPICE_USERINIT_DIR $folder]
}

# N1's capacitance by AC: the core with N1 brought out as a port and held at the bench's
# operating point, every other port held at its own, in fF
proc n1::kit_reference {folder netlist level} {
    variable ngspice
    set ports "VIN FB VOUT IREF PD LP AVDD AVSS"
    set text [read_text $netlist]
    set count [regsub "(?m)^\\.subckt refbuf_core $ports\$" $text "& n1" text]
    if {$count != 1} {
        error "the kit case has no '.subckt refbuf_core $ports' line"
    }
    write_text [file join $folder reference_cells.spice] $text
    write_text [file join $folder reference.sp] [join [list \
        "* reference: N1's capacitance from the imaginary part of its admittance" \
        ".include header.spice" \
        ".include reference_cells.spice" \
        "VDD   avdd 0 {vdd}" \
        "VIN   vin 0 1.2" \
        "VOUT  vout 0 0" \
        "VIREF iref 0 {vdd/2}" \
        "VPD   pd 0 0" \
        "VN1   n1 0 dc $level ac 1" \
        "XC    vin vout vout iref pd 0 avdd 0 n1 refbuf_core" \
        ".control" \
        "set num_threads=1" \
        "ac lin 1 1meg 1meg" \
        "let reference = -imag(i(vn1)) / (2 * pi * 1e6) * 1e15" \
        "print reference" \
        ".endc" \
        ".end" ""] \n]
    set result [run [list $ngspice -b [file join $folder reference.sp]] \
        [list SPICE_USERINIT_DIR $folder]]
    set output [dict get $result output]
    if {[dict get $result code] != 0 || [regexp -nocase -line {^\s*error} $output]
            || ![regexp -line {^reference = (\S+)} $output -> value]} {
        error "the reference run failed\n[tail $result]"
    }
    return $value
}

# ---- report ----

# One test, run in the n1 namespace
proc n1_test {name description body} {
    set failure [report::run_test $name $description ::n1 $body]
    report::record $name $failure [string trim $report::message]
}

# ---- cases ----

# Wiring sum
n1_test sum_both_ways "1, 2, 4, 8, 16 and 2 x 16 fF on N1, either way round; 64 to 512 fF beside it" {
    set result [bench_run [case n1_sum]]
    expect_figure $result n1_wiring_ff 63.0
    expect_lines $result {{n1 device x1 sg13_hv_nmos g}}
}

n1_test first_definition_small "refbuf_core defined with 3 fF, then 7 fF" {
    expect_figure [bench_run [case n1_first_small]] n1_wiring_ff 3.0
}

n1_test first_definition_large "refbuf_core defined with 7 fF, then 3 fF" {
    expect_figure [bench_run [case n1_first_large]] n1_wiring_ff 7.0
}

# Devices on N1
n1_test devices_every_terminal "N1 on gate, drain, source, well, gate and drain; one line continued" {
    set result [bench_run [case n1_devices]]
    expect_figure $result n1_wiring_ff 3.0
    expect_lines $result {
        {n1 device x1 sg13_hv_nmos g}
        {n1 device x2 sg13_hv_pmos d}
        {n1 device x3 sg13_hv_pmos s}
        {n1 device x4 sg13_hv_pmos b}
        {n1 device x5 sg13_hv_nmos d g}
        {n1 device x6 sg13_hv_nmos s}
    }
}

# Numbers
n1_test spice_numbers "scale suffixes, farad units, exponents, no octal" {
    foreach {text want} {
        1f 1e-15   1.5f 1.5e-15   2pF 2e-12   1.018e-14 1.018e-14   2.5E-15 2.5e-15
        .5p 5e-13   10meg 1e7   1M 1e-3   3u 3e-6   010 10   4fF 4e-15   1e-15f 1e-30
    } {
        set got [n1_cap::spice_number $text]
        if {abs($got - $want) > 1e-9 * abs($want)} {
            error "$text read as $got; expected $want"
        }
    }
}

n1_test spice_numbers_refused "garbled numbers raise an error" {
    foreach text {1.5x {} {{cw}} 1e f 1..5 1.5mil 2p5} {
        if {![catch {n1_cap::spice_number $text} got]} {
            error "'$text' read as $got"
        }
    }
}

# Device capacitance from operating-point values; each value a distinct power of two, in fF
namespace eval n1 {
    variable point {
        sdint 1 mult 1 nf 1 lp_cgbov 1
        cdd 2 cdg 4 cds 8 cdb 16 cgd 32 cgg 64 cgs 128 cgb 256
        csd 512 csg 1024 css 2048 csb 4096 cbd 8192 cbg 16384 cbs 32768 cbb 65536
        cgsol 131072 cgdol 262144 cjs 524288 cjd 1048576
    }
}

proc n1::capacitance {on changes} {
    variable point
    return [n1_cap::device_capacitance $on [dict merge $point $changes]]
}

n1_test device_gate "gate: cgg + cgsol + cgdol + lp_cgbov x mult x nf" {
    near [capacitance g {}] [expr {64 + 131072 + 262144 + 1}] 0 gate
    near [capacitance g {mult 2 nf 3}] [expr {64 + 131072 + 262144 + 6}] 0 "gate, 2 x 3 fingers"
}

n1_test device_drain_forward "drain, sdint = 1: cdd + cgdol + cjd" {
    near [capacitance d {}] [expr {2 + 262144 + 1048576}] 0 drain
}

n1_test device_drain_reversed "drain, sdint = -1: css + cgsol + cjs" {
    near [capacitance d {sdint -1}] [expr {2048 + 131072 + 524288}] 0 drain
}

n1_test device_source_forward "source, sdint = 1: css + cgsol + cjs" {
    near [capacitance s {}] [expr {2048 + 131072 + 524288}] 0 source
}

n1_test device_source_reversed "source, sdint = -1: cdd + cgdol + cjd" {
    near [capacitance s {sdint -1}] [expr {2 + 262144 + 1048576}] 0 source
}

n1_test device_gate_and_drain "gate and drain: cgg + cdd - cgd - cdg + cgsol + cjd + cgbov" {
    near [capacitance {d g} {}] [expr {64 + 2 - 32 - 4 + 131072 + 1048576 + 1}] 0 "gate and drain"
    near [capacitance {g d} {}] [expr {64 + 2 - 32 - 4 + 131072 + 1048576 + 1}] 0 "drain and gate"
}

n1_test device_well "well: cbb + cjs + cjd + cgbov" {
    near [capacitance b {}] [expr {65536 + 524288 + 1048576 + 1}] 0 well
}

n1_test device_magnitude "a negative diagonal value counts by its magnitude" {
    near [capacitance g {cgg -64}] [expr {64 + 131072 + 262144 + 1}] 0 gate
}

# ngspice log
n1_test log_values "values are read by name" {
    set values [n1_cap::read_log "Note: x\nv(xc.n1) = 8.5e-01\n@n.xc.x1.nsg13_hv_nmos\[cgg\] = 3.1e-14\n"]
    near [dict get $values v(xc.n1)] 0.85 1e-12 v(xc.n1)
    near [dict get $values {@n.xc.x1.nsg13_hv_nmos[cgg]}] 3.1e-14 1e-24 cgg
}

n1_test log_faults "an error, an unread vector or a transient op voids the log" {
    foreach line {
        "Error: no such parameter cgx."
        "Warning from checkvalid: vector @n.xc.x1.nsg13_hv_nmos\[cgx\] is not available"
        "Note: Transient op started"
        "doAnalyses: TRAN:  Timestep too small"
    } {
        if {![catch {n1_cap::read_log "v(xc.n1) = 0.8\n$line\n"}]} {
            error "'$line' did not void the log"
        }
    }
}

# Mode
n1_test mode_from_header "lp = 1.0 in the header gives LP high; lp = 0 or none gives normal mode" {
    foreach {text want} {
        ".param vdd=3.3\n.param lp=1.0\n" 1
        ".param lp=1\n" 1
        ".param lp=0.0\n.param vdd=3.3\n" 0
        ".param vdd=3.3\n" 0
    } {
        set header [file join $folder mode_header.spice]
        write_text $header [subst -nocommands -novariables $text]
        set got [n1_cap::mode $header]
        if {$got != $want} {
            error "header '$text' read as mode $got; expected $want"
        }
    }
    set deck [n1_cap::deck h.spice n.spice {} 1]
    if {[string first "VLP  lpsrc 0 {1*vdd}" $deck] < 0} {
        error "the deck does not drive LP high in mode 1"
    }
}

n1_test mode_refused "lp = 2 or a garbled lp in the header raises an error" {
    foreach text {".param lp=2\n" ".param lp=high\n" ".param lp=1x\n"} {
        set header [file join $folder mode_bad.spice]
        write_text $header [subst -nocommands -novariables $text]
        if {![catch {n1_cap::mode $header} got]} {
            error "header '$text' read as mode $got"
        }
    }
}

# Inputs that must fail
n1_test missing_file "a netlist that does not exist" {
    refuse [bench_run [file join $folder no_such_netlist.spice]]
}

n1_test netlist_unset "SIGNOFF_NETLIST not set" {
    refuse [run [list $tclsh $bench -netlist-only] {}]
}

n1_test no_cell "a netlist without refbuf_core" {
    refuse [bench_run [case n1_no_cell]]
}

n1_test no_net "refbuf_core without n1" {
    refuse [bench_run [case n1_no_net]]
}

n1_test bad_suffix "a value 1.5x on N1" {
    refuse [bench_run [case n1_bad_value]]
}

n1_test parameter_value "a value {cwire} on N1" {
    refuse [bench_run [case n1_parameter_value]]
}

n1_test no_value "a capacitor on N1 with no value" {
    refuse [bench_run [case n1_no_value]]
}

n1_test no_ends "refbuf_core without .ends" {
    refuse [bench_run [case n1_no_ends]]
}

n1_test other_device "a cap_cmim on N1" {
    refuse [bench_run [case n1_other_device]]
}

n1_test resistor "a resistor on N1" {
    refuse [bench_run [case n1_resistor]]
}

n1_test unknown_argument "an argument the bench does not know" {
    refuse [bench_run [case n1_sum] -netlistonly]
}

n1_test no_bias_cell "a full run on a netlist without refbuf_ibias" {
    refuse [bench_run [case n1_devices] {} [kit_setting [file join $folder no_bias]]]
}

n1_test header_unset "a full run without SIGNOFF_HEADER" {
    set setting [kit_setting [file join $folder no_header]]
    dict unset setting SIGNOFF_HEADER
    refuse [bench_run [case n1_sum] {} $setting]
}

# Kit
n1_test kit_against_ac "devices and wiring on N1 against N1's admittance at 1 MHz, tt" {
    set place [file join $folder kit]
    set result [bench_run [case n1_kit] {} [kit_setting $place]]
    expect_figure $result n1_wiring_ff 15.0
    set line [lsearch -inline [dict get $result lines] "n1 operating point *"]
    if {![regexp {^n1 operating point (\S+) V$} $line -> level]} {
        error "no operating point of N1\n[tail $result]"
    }
    set reference [kit_reference $place [case n1_kit] $level]
    expect_figure $result n1_total_ff $reference [expr {$kit_tolerance * $reference}]

    # X2 (drain on N1) and X5 (source on N1, reversed) are one device at one bias
    foreach name {x2 x5} {
        set line [lsearch -inline [dict get $result lines] "n1 $name *"]
        if {![regexp { (\S+) fF$} $line -> value($name)]} {
            error "no capacitance of $name\n[tail $result]"
        }
    }
    near $value(x5) $value(x2) [expr {1e-3 * $value(x2)}] "x5 against x2"
}

n1_test kit_unreadable_device "the MOS subcircuits redefined with level 1 devices, which have no PSP values" {
    set place [file join $folder level1]
    set setting [kit_setting $place]
    set header [dict get $setting SIGNOFF_HEADER]
    set kept [lsearch -all -inline -not [split [read_text $header] \n] "*cornerMOShv.lib*"]
    write_text $header [join [concat $kept {
        ".model level1n nmos level=1"
        ".model level1p pmos level=1"
        ".subckt sg13_hv_nmos d g s b w=1u l=1u"
        "M1 d g s b level1n w={w} l={l}"
        ".ends sg13_hv_nmos"
        ".subckt sg13_hv_pmos d g s b w=1u l=1u"
        "M1 d g s b level1p w={w} l={l}"
        ".ends sg13_hv_pmos" ""}] \n]
    refuse [bench_run [case n1_kit] {} $setting]
}

n1_test kit_broken_header "a header whose model file does not exist" {
    set place [file join $folder broken]
    set setting [kit_setting $place]
    write_text [dict get $setting SIGNOFF_HEADER] ".lib /no/such/models.lib mos_tt\n.param vdd=3.3\n"
    refuse [bench_run [case n1_kit] {} $setting]
}

# ---- summary ----

report::note_listed_not_run
report::finish
