# Maps the test design with one Liberty file, named with the other files in the environment.
yosys -import

read_verilog $::env(DESIGN)
read_liberty -lib $::env(LIBERTY)
synth -top $::env(TOP)

# storage cells as the design infers them, before any library cell is chosen
write_verilog -noexpr -noattr $::env(GENERIC)

set dont_use {}
foreach pattern $::env(DONT_USE) {
    lappend dont_use -dont_use $pattern
}
dfflibmap -liberty $::env(LIBERTY) {*}$dont_use

# Run abc only on logic that is left. It warns on a library without combinational cells,
# such as ours of two storage cells, even when there is nothing to map.
select -write logic.txt t:\$_*
set file [open logic.txt]
set logic [llength [split [string trim [read $file]] "\n"]]
close $file
if {$logic > 0} {
    abc -liberty $::env(LIBERTY) {*}$dont_use
}
opt_clean -purge
stat -liberty $::env(LIBERTY)

write_verilog -noexpr -noattr $::env(MAPPED)
