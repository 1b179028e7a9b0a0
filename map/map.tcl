# Yosys: map one RTL design onto one Liberty with abc, then prove the netlist equal to the RTL

if {$argc != 4} {
    puts stderr "map.tcl: usage: yosys -c map/map.tcl -- LIBERTY RTL TOP NETLIST"
    exit 2
}
lassign $argv liberty rtl top netlist

# A proof that runs this long is undecided, and sat -verify fails on it.
set proof_seconds 60

# The &nf mapper of abc's default script crashes on a library without a buffer, which
# ours lack, so the classic map command does the mapping.
set abc_script "+strash;dc2;dch,-f;map"

# The on-disk SCL cache can hand abc the old contents of a Liberty rewritten within the
# same second, so every run reads the Liberty afresh.
yosys libcache -scl -disable

# generic synthesis
yosys read_verilog $rtl
yosys hierarchy -check -top $top
yosys synth -flatten -top $top

# mapping
yosys abc -liberty $liberty -script $abc_script
yosys opt_clean
yosys stat -liberty $liberty
yosys write_verilog -noexpr -noattr $netlist

# cells with the logic of their Liberty functions
# A cell without a function would stop read_liberty, and abc never uses one, so it is skipped.
yosys design -reset
yosys read_liberty -ignore_miss_func $liberty
yosys read_verilog $netlist
yosys rename $top gate
yosys read_verilog $rtl
yosys rename $top gold
yosys proc

# equivalence
yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove-asserts -timeout $proof_seconds miter
