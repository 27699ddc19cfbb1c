# A small mirror whose order has internal dummy units, signed off so that the path pl::tailmirror
# takes for them (drains on the VSS bar, gate pads on the IREF bar) is drawn and checked: a
# one-unit reference and legs of 2 and 3 units. The reference sits on the centre, so the 3-unit
# leg, the one odd leg left, is centred by three dummy units as its mirror partner
# (pl::mirror_order: 1 2 -1 -1 0 2 2 -1 1, nine units between the end dummies).
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::tailmirror -w 10 -l 1.5 -ref 1 -legs {2 3}
quit -noprompt
