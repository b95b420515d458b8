# LEF abstract of one drawn cell, run by make lef
crashbackups stop
drc off
set cell $::env(CELL)

gds read $::env(GDS)
if {[cellname list exists $cell] eq "0"} {
    puts stderr "$::env(GDS) holds no cell $cell"
    exit 1
}
load $cell

# Port properties set by index or name land on the edit cell, which load leaves
# as it was, and Magic says nothing when they miss.
select top cell
edit

# A label with no pin shape under it is read as plain text, so we make every
# label of the top cell a port.
port makeall
for {set index [port first]} {$index >= 0} {set index [port $index next]} {
    port $index class inout
}
port VDD use power
port VSS use ground

# Magic's own extent runs past the GDS where it draws pwell around taps, so the
# macro takes the GDS cell's box instead.
units microns
property FIXED_BBOX $::env(BBOX)

lef write $::env(LEF) -hide
quit -noprompt
