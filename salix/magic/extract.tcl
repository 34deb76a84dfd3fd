# no backup files in /tmp, and no background DRC
crashbackups stop
drc off

addpath {{layouts}}
load {{cell}} -dereference
select top cell

# extract writes its .ext files beside the layout unless a path is set, and the layout is in the kit
extract path {{work}}
extract do capacitance
extract no resistance
extract do coupling
extract all

# lvs resets the threshold, so cthresh follows it; the other order drops every capacitor
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -p {{work}} -o {{output}} {{cell}}

version
quit -noprompt
