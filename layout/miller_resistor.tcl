# OTA Miller resistor

# Draw the 1.41 um high-po resistor with Magic's generator and write its GDS
load miller_resistor -silent
box 0 0 0 0
set parameters [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set parameters l 1.6
dict set parameters nx 1
sky130::sky130_fd_pr__res_high_po_1p41_draw $parameters
save miller_resistor
gds write miller_resistor.gds
quit -noprompt
