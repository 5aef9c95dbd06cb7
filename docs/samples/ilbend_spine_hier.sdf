(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "ilbend_spine")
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
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT u_drv/X u_rcv/A (0.102556:0.102556:0.102556) (0.092555:0.092555:0.092555))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE u_drv)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.205443:0.205443:0.205443) (0.162497:0.162497:0.162497))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE u_rcv)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.243545:0.243545:0.243545) (0.270318:0.270318:0.270318))
      )
    )
  )
)
