# Writes build/lef/CELL.lef for every layout in build/mag.
file mkdir build/lef
foreach path [lsort [glob build/mag/*.mag]] {
    set cell [file rootname [file tail $path]]
    magic::load $path
    magic::lef write [file join build lef $cell.lef]
}
