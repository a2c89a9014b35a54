# Run by tiles/lef_check.py: the technology LEF, then each cell's LEF with a marker
# line before it, so that every message can be put down to the file being read.
set db [ord::get_db]
read_lef $::env(LEF_CHECK_TECH)

foreach path $::env(LEF_CHECK_CELLS) {
    puts "lef-check: reading $path"
    if {[catch {read_lef $path} message]} {
        puts "lef-check: failed $path: $message"
        continue
    }
    set name [file rootname [file tail $path]]
    set master [$db findMaster $name]
    if {$master eq "NULL"} {
        puts "lef-check: failed $path: no macro $name"
        continue
    }
    puts "lef-check: read $path macro $name class [$master getType] pins [llength [$master getMTerms]]\
size [$master getWidth] [$master getHeight]"
}
puts "lef-check: done"
