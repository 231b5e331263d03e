(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "bench")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "bench")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT vin vd/A (0.000000::0.000000))
    (INTERCONNECT ain ad/A (0.000000::0.000000))
    (INTERCONNECT ad/X ar/A (0.027109::0.027109) (0.026874::0.026874))
    (INTERCONNECT ar/X aout (0.000000::0.000000))
    (INTERCONNECT vd/Y vr/A (0.028237::0.028237) (0.027918::0.027918))
    (INTERCONNECT vr/Y vout (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__clkbuf_4")
  (INSTANCE ad)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.324601::0.324601) (0.284872::0.284872))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__clkbuf_4")
  (INSTANCE ar)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.190362::0.190362) (0.216165::0.216165))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE vd)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.507873::0.507873) (0.217299::0.217299))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE vr)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.174997::0.174997) (0.101793::0.101793))
   )
  )
 )
)
