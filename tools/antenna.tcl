# ----------------------------------------------------------------------------
# antenna.tcl    Magic antenna check of one GDS cell
# ----------------------------------------------------------------------------
# Run by tools/antenna.py in the folder that takes the .ext files, with the
# GDS and the cell in ANTENNA_GDS and ANTENNA_CELL.

crashbackups stop
drc off
units internal
snap internal

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# The cut arrays are references to one-cut cells; flattening them as they are
# read keeps the extraction flat and fast.
gds flatten true
gds read $::env(ANTENNA_GDS)
if {[lsearch -exact [cellname list allcells] $::env(ANTENNA_CELL)] < 0} {
    puts "ANTENNA error: no cell $::env(ANTENNA_CELL) in $::env(ANTENNA_GDS)"
    quit -noprompt
}
load $::env(ANTENNA_CELL)
select top cell
expand

# ----------------------------------------------------------------------------
# Extraction and check
# ----------------------------------------------------------------------------
extract do local
extract no all
extract all

# Extraction warnings are feedback entries too, so they are cleared to leave
# only the antenna marks. The debug flag makes antennacheck print each
# violation's plane, ratio and limit on stderr.
feedback clear
antennacheck debug
antennacheck

# ----------------------------------------------------------------------------
# Marked shapes and their nets
# ----------------------------------------------------------------------------
# Every mark is one tile of a violating net. The net is read on each routing
# layer under the mark, and the parser keeps the layer of the violation.
set marks [feedback count]
puts "ANTENNA marks $marks"
for {set index 1} {$index <= $marks} {incr index} {
    feedback find $index
    set area [box values]
    foreach layer {poly locali metal1 metal2 metal3 metal4 metal5} {
        select clear
        select area $layer
        if {[llength [lindex [what -list] 0]] > 0} {
            puts "ANTENNA mark $index $area $layer [getnode]"
        }
    }
}
select clear
puts "ANTENNA end"
quit -noprompt
