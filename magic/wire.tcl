drc off
# layouts run side by side and open the same kit cells, which they never write
locking disable
path search "{{kit_mag}}"
cellname create wire_top
load wire_top

# cells
box values {{driver_at}} {{driver_at}}
getcell {{driver}}
box values {{receiver_at}} {{receiver_at}}
getcell {{receiver}} {{receiver_orientation}}

# pads, legs and contacts
foreach {layer x0 y0 x1 y1} [list {{paint}}] {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# extresist finds no resistance on a wire that joins two subcells, so the layout is flattened
select top cell
flatten wire
load wire
select top cell
erase labels

# The net takes its name from the one label it has at extraction. Magic keeps the net's ground
# capacitance on the node of that name and drops it when no node has the name.
foreach {name layer x y} [list {{net_label}}] {
    box values $x $y $x $y
    label $name c -$layer
}

cd "{{folder}}"
extract path "{{folder}}"
extract do resistance
extract all

# Labels placed after extraction name nodes of their own. Placed before, ext2spice would merge every
# one of them into the net's node. The minus sign keeps each on its layer, so a pin label names the
# li1 side of the contact and not the metal above it.
foreach {name layer x y} [list {{node_labels}}] {
    box values $x $y $x $y
    label $name c -$layer
}

extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -p "{{folder}}"
puts "igrc_done"
quit -noprompt
