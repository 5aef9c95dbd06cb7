# A test case: the spine with an inverting receiver (clkinvkapwr_2, Y = !A) on the far end.
# Lengths are in micrometres, written as plain numbers (a 'u' suffix is rejected).
name: ilbend_inverting_receiver
kit: sky130A
corner: tt
model_library: legacy          # libs.tech/ngspice/sky130.lib.spice; 'combined' selects libs.tech/combined
cell_netlist: extracted        # cells as Magic extracts them (parasitic C); 'plain' = the kit's netlist
ports:
  inputs: [A, SLEEP]
  outputs: [Y]
  power: VPWR
  ground: VGND
driver:
  cell: sky130_fd_sc_hd__lpflow_isobufsrc_1
  connect: {A: A, SLEEP: SLEEP}        # driver pin -> macro port; the driver output feeds the resistor
receiver:
  cell: sky130_fd_sc_hd__lpflow_clkinvkapwr_2
  connect: {Y: Y}                      # the receiver's A pin is the resistor's far end
resistor:
  material: res_high_po
  width: 0.69                  # um; one of the flavour widths 0.35 0.69 1.41 2.85 5.73
  legs: [4.91, 3.62, 4.91]     # um, drawn, between the inner edges of the turns
  uturns: 2
  gap: 0.48                    # um, poly space between legs
  head: kit                    # the kit head: 2.08 um long, one 0.19 x 2.00 slot contact
load:
  device: sky130_fd_pr__nfet_01v8
  w: 1                         # um
  l: 1                         # um
