# Library cell: the common-centroid pattern, 4 units a side, A B B A B A A B (the second half the
# first's mirror image with A and B exchanged, as pl::rload's abba), so the abba branch of
# pl::diffpair is drawn and signed off too; the pair bench reads its capacitance balance
# (row pair4_abba_cap_balance).
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::diffpair -units 4 -nx 1 -pattern abba
quit -noprompt
