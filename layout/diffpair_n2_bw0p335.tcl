# Library cell: the 2-unit pair (abab) with Metal3 buses 0.335 um wide (an odd number of 5 nm
# steps, so each bus's centre lies 2.5 nm off the grid) and 0.62 um apart: every collector and
# base reaches its bus through a Via2 only because pl::via snaps a via's centre once and draws it
# whole about it (issue 22), and this cell holds that to DRC and LVS.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::diffpair -units 2 -nx 1 -bus_w 0.335 -bus_s 0.620
quit -noprompt
