# Library cell: two devices a side with two emitters each (Nx=2), so the PCell's Nx>1 geometry
# (it grows to the right of the device's origin) is drawn and signed off too.
lappend auto_path [file join [pwd] lib]
package require peaklatch
pl::diffpair -units 2 -nx 2
quit -noprompt
