# ============================================================================
# cosim.tcl  Counter RTL built by Verilator for ngspice d_cosim
# ============================================================================

set root   [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build cosim]
set workdir [file join $outdir verilator]
set library [file join $outdir ensor_counter.so]

set sources [list \
    [file join $root benches ensor_counter_cosim.sv] \
    [file join $root rtl ensor_counter.sv]]

# Fresh folders, so that nothing stale is loaded
file delete -force $workdir $library
file mkdir $workdir

# vlnggen names its output after the first source ending in .v and names
# none for .sv files, so it writes .so into the working folder, which is
# renamed below. Its exit status does not follow Verilator's or g++'s, so
# the log and the library are checked instead.
set log [file join $workdir vlnggen.log]
cd $workdir
set status [catch {
    exec ngspice vlnggen -- --top-module ensor_counter_cosim {*}$sources \
        >& $log </dev/null
} message]
cd $root

set fh [open $log]
set text [read $fh]
close $fh

set built [file join $workdir .so]
if {$status || ![file exists $built] || [regexp -line {^%Error} $text]} {
    puts stderr "cosim: vlnggen failed, see $log"
    puts stderr [join [lrange [split [string trim $text] \n] end-20 end] \n]
    exit 1
}

# gcc 12 miscompiles the Verilated counter under -march=native here
if {[string match *-march=native* $text]} {
    puts stderr "cosim: the build used -march=native, see $log"
    exit 1
}

file rename $built $library
if {![file exists $library] || [file size $library] == 0} {
    puts stderr "cosim: no library at $library"
    exit 1
}
puts "cosim: [file join build cosim ensor_counter.so]"
