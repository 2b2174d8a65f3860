# ELVT_LIBERTY names the files to read
if {![info exists ::env(ELVT_LIBERTY)] || [llength $::env(ELVT_LIBERTY)] == 0} {
    puts "ERROR: ELVT_LIBERTY names no Liberty file"
    exit 1
}
foreach path $::env(ELVT_LIBERTY) {
    if {![file exists $path]} {
        puts "ERROR: $path does not exist"
        exit 1
    }
    read_liberty $path
    puts "read $path"
}
