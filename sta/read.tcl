# Liberty read check

# read each file named in STA_READ_FILES
if {![info exists ::env(STA_READ_FILES)] || [llength $::env(STA_READ_FILES)] == 0} {
    puts "sta_read: STA_READ_FILES names no Liberty file"
    exit 1
}
foreach file $::env(STA_READ_FILES) {
    puts "sta_read: reading $file"
    if {[catch {read_liberty $file} message]} {
        puts "sta_read: read_liberty failed: $message"
        exit 1
    }
}

# report each library and its cell count
foreach library [get_libs *] {
    set name [get_name $library]
    set count [llength [get_lib_cells $name/*]]
    puts "sta_read: library $name, $count [expr {$count == 1 ? "cell" : "cells"}]"
}
