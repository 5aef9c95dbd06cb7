(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "ilbend_spine")
  (DATE "Wed Dec 16 17:48:47 2026")
  (VENDOR "Ilbend")
  (PROGRAM "ilbend")
  (VERSION "0")
  (DIVIDER /)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "ilbend_spine")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT u_drv/X u_rcv/A (0.097093:0.097093:0.097093) (0.084672:0.084672:0.084672))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_isobufsrc_1")
    (INSTANCE u_drv)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.169474:0.169474:0.169474) (0.124765:0.124765:0.124765))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__lpflow_inputiso0p_1")
    (INSTANCE u_rcv)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.192289:0.192289:0.192289) (0.203997:0.203997:0.203997))
      )
    )
  )
)
