# Reads each Liberty file of NIPCHARGE_LIBERTY and lists the cells of every library read.
# A caller fails on any Warning or Error line, and on a missing last line.

foreach path $::env(NIPCHARGE_LIBERTY) {
  read_liberty $path
}

foreach lib [get_libs *] {
  set name [get_name $lib]
  puts "library $name: [llength [get_lib_cells $name/*]] cells"
}
puts "read_liberty: done"
