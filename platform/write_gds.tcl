set mag_dir [lindex $argv end-1]
set gds_dir [lindex $argv end]
addpath $mag_dir

foreach path [lsort [glob -directory $mag_dir *.mag]] {
  set name [file rootname [file tail $path]]
  load $name
  gds write [file join $gds_dir $name.gds]
}
quit -noprompt
