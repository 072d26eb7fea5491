# prints a figure and exits with the status given
puts "figure = [lindex $argv 0]"
puts stderr "stopping with [lindex $argv 1]"
exit [lindex $argv 1]
