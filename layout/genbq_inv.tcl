# Row cell: width, height and pin stubs (x of each metal2 stub, edge where it ends), in um
set genbq_inv_frame {width 2.0 height 5.2 in {0.90 bottom} out {1.395 bottom}}

source layout/drawing.tcl

set width [dict get $genbq_inv_frame width]
set height [dict get $genbq_inv_frame height]
set xin [lindex [dict get $genbq_inv_frame in] 0]
set xout [lindex [dict get $genbq_inv_frame out] 0]
set center 1.0
set ynfet 1.2 ;# device centres
set ypfet 2.9

load genbq_inv -force
box values 0 0 0 0

# DEVICES
# Gate contacts face each other, so one metal1 strip joins them.
box values [expr {$center - 0.54}]um [expr {$ynfet - 0.495}]um [expr {$center - 0.54}]um [expr {$ynfet - 0.495}]um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 MN w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0
box values [expr {$center - 0.54}]um [expr {$ypfet - 0.495}]um [expr {$center - 0.54}]um [expr {$ypfet - 0.495}]um
magic::gencell sky130::sky130_fd_pr__pfet_01v8 MP w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1

# WELL, TAPS AND RAILS
rect nwell -0.18 2.30 [expr {$width + 0.18}] $height
tap_strip psubstratepdiff psubstratepcontact $width 0.10 0.38
tap_strip nsubstratendiff nsubstratencontact $width [expr {$height - 0.44}] [expr {$height - 0.18}]
rect metal1 0 0 $width 0.48
rect metal1 0 [expr {$height - 0.48}] $width $height

# SOURCES TO THE RAILS
rect metal1 [expr {$center - 0.51}] 0.48 [expr {$center - 0.28}] [expr {$ynfet + 0.055}]
rect metal1 [expr {$center - 0.51}] [expr {$ypfet - 0.055}] [expr {$center - 0.28}] [expr {$height - 0.48}]

# GATES AND INPUT
rect metal1 [expr {$center - 0.23}] [expr {$ynfet + 0.215}] [expr {$center + 0.23}] [expr {$ypfet - 0.215}]
via1 $xin 2.05
rect metal2 [expr {$xin - 0.13}] 0 [expr {$xin + 0.13}] 2.05

# DRAINS AND OUTPUT
via1 $xout [expr {$ynfet - 0.155}]
via1 $xout [expr {$ypfet + 0.155}]
rect metal2 [expr {$xout - 0.13}] 0 [expr {$xout + 0.13}] [expr {$ypfet + 0.155}]

# PINS
pin in metal2 [expr {$xin - 0.13}] 0 [expr {$xin + 0.13}] 0.3
pin out metal2 [expr {$xout - 0.13}] 0 [expr {$xout + 0.13}] 0.3
pin vdd metal1 0 [expr {$height - 0.48}] $width $height
pin vss metal1 0 0 $width 0.48

select top cell
file mkdir build/layout
gds write build/layout/genbq_inv.gds
