# Reference cell: the sized slice's tail mirror (design/slice_sizes.json), one reference unit of
# 0.05 mA and legs of 16, 10, 2 and 2 units: the preamp tail (0.8 mA), the latch tail (0.5 mA) and
# the two follower sinks (0.1 mA each). pl::mirror_order puts the reference on the centre and
# every other leg in symmetric slots (no internal dummy units), 31 units between the end dummies.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::tailmirror -w 10 -l 1.5 -ref 1 -legs {16 10 2 2}
quit -noprompt
