(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "ilbend_spine_top")
  (DATE "Thu Jan 01 00:00:00 1970")
  (VENDOR "Ilbend")
  (PROGRAM "ilbend 0.1.0: ngspice, $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice section tt (legacy); corner tt, model_library legacy, cell_netlist extracted, supplies VPWR/VGND, head kit, layout drawn, extracted and checked")
  (VERSION "0.1.0")
  (DIVIDER /)
  (VOLTAGE 1.800:1.800:1.800)
  (PROCESS "tt")
  (TEMPERATURE 25.00:25.00:25.00)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "ilbend_spine")
    (INSTANCE u_macro)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.551544:0.551544:0.551544) (0.525370:0.525370:0.525370))
        (IOPATH SLEEP X (0.530518:0.530518:0.530518) (0.222919:0.222919:0.222919))
      )
    )
  )
)
