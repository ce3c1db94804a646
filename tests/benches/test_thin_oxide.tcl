#!/usr/bin/env tclsh
# Tests of benches/thin_oxide.tcl on small netlists run in ngspice

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. benches thin_oxide.tcl]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] thin_oxide_test.[pid]]
file mkdir $work

set passed 0
set failed 0

proc check {ok what} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL: $what"
    }
}

# Stand-ins for the kit's thin devices, so that no models are needed, and one block inside another
# Each terminal sees 1 Gohm to ground only, so the sources alone set every voltage.
set devices {
.subckt sg13_lv_nmos d g s b w=1u l=0.13u
rd d 0 1g
rg g 0 1g
rs s 0 1g
rb b 0 1g
.ends
.subckt sg13_lv_pmos d g s b w=1u l=0.13u
rd d 0 1g
rg g 0 1g
rs s 0 1g
rb b 0 1g
.ends
.subckt blk IN OUT
+ BIAS
XMN OUT IN mid[1] 0 sg13_lv_nmos w=1u l=0.13u
XMP mid[1] BIAS OUT OUT sg13_lv_pmos w=1u l=0.13u
Vmid mid[1] 0 0.2
Xinner IN BIAS inner
.ends
.subckt inner A B
XMI b a b 0 sg13_lv_nmos w=1u l=0.13u
.ends
}

# Sources: the pulse on in2 peaks at 1.4 V for 1 ns, and out sits at -0.3 V. The device outside the block sees
# 2.5 V and must not count.
set top {
VIN1 in1 0 0.6
VIN2 in2 0 pulse(0 1.4 2n 0.1n 0.1n 1n 10n)
VOUT out 0 -0.3
VBIAS bias 0 0.9
VFAR far 0 2.5
XOUTSIDE far 0 0 0 sg13_lv_nmos w=1u l=0.13u
}
set first_line "X1 in1 out bias blk"
set second_line "X2 in2 out\n+ bias blk"

# Runs the generated lines on a deck and returns {peak device without_gate_bulk}
proc run_case {name top_text} {
    global work devices
    set pairs [thin_oxide_pairs [thin_oxide_devices [list $top_text $devices] {blk}]]
    set deck "thin-oxide test $name\n$devices\n$top_text\n.control\n"
    append deck [join [thin_oxide_save_lines $pairs] \n] "\ntran 0.05n 6n\n"
    append deck [join [thin_oxide_measure_lines $pairs] \n] "\n.endc\n.end\n"
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    catch {exec ngspice -b $path 2>@1} log
    set peak ""
    set device ""
    set channel_peak ""
    regexp -line {^thin_oxide_peak_v = (\S+)$} $log -> peak
    regexp -line {^thin_oxide_peak_device: (\S+) } $log -> device
    regexp -line {^thin_oxide_peak_without_gate_bulk: (\S+) V at (\S+)$} $log -> channel_peak channel_device
    if {[regexp -line {^Error.*$} $log error]} {
        puts "$name: $error"
    }
    return [list $peak $device $channel_peak]
}

# Known answer in both orders
# The largest pair is drain to gate of X2.XMN, from out at -0.3 V to in2 at 1.4 V. Gate to source (1.2 V) and
# gate to bulk (1.4 V) of the same device are below it, and so is everything in X1.
foreach {name text} [list forward "$top\n$first_line\n$second_line" reverse "$top\n$second_line\n$first_line"] {
    lassign [run_case $name $text] peak device channel_peak
    check [expr {[string is double -strict $peak] && abs($peak - 1.7) < 1e-3}] "$name: peak $peak, not 1.7 V"
    check [expr {$device eq "x2.xmn:drain-gate"}] "$name: peak at '$device', not x2.xmn:drain-gate"
}

# Gate to bulk left out of the second peak
set bulk_top [string map {"VOUT out 0 -0.3" "VOUT out 0 0.5"} $top]
lassign [run_case gate_bulk "$bulk_top\n$second_line"] peak device channel_peak
check [expr {abs($peak - 1.4) < 1e-3 && [string match *:gate-bulk $device]}] "gate_bulk: peak $peak at $device"
check [expr {[string is double -strict $channel_peak] && abs($channel_peak - 1.2) < 1e-3}] \
    "gate_bulk: peak without gate to bulk $channel_peak, not 1.2 V"

# Vector names: a bracketed net, a port two levels down and the ground
set devices_found [thin_oxide_devices [list "$top\n$second_line" $devices] {blk}]
set nets [lindex [lsearch -inline -index 0 $devices_found x2.xinner.xmi] 2]
check [expr {$nets eq {bias in2 bias 0}}] "inner device nets $nets"
set nets [lindex [lsearch -inline -index 0 $devices_found x2.xmn] 2]
check [expr {$nets eq [list out in2 {x2.mid[1]} 0]}] "x2.xmn nets $nets"
check [expr {[lsearch -index 0 $devices_found xoutside] < 0}] "device outside the blocks counted"

# Missing and garbled input must fail
check [expr {[catch {thin_oxide_devices [list $top $devices] {blk}}]}] "a block that is never instantiated passed"
check [expr {[catch {thin_oxide_devices [list "$top\nX1 in1 out blk" $devices] {blk}}]}] "a short instance line passed"
set garbled [string map {"XMN OUT IN mid[1] 0 sg13_lv_nmos" "XMN OUT IN mid[1] sg13_lv_nmos"} $devices]
check [expr {[catch {thin_oxide_devices [list "$top\n$first_line" $garbled] {blk}}]}] "a three-terminal device passed"

file delete -force $work
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
