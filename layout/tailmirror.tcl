# Reference cell: the slice's tail mirror (architecture 3.1), one reference unit of 0.05 mA and
# legs of 8, 12, 3 and 3 units: the preamp tail (0.4 mA), the latch tail (0.6 mA) and the two
# follower sinks (0.15 mA each).
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::tailmirror -w 10 -l 1.5 -ref 1 -legs {8 12 3 3}
quit -noprompt
