# pins: inputs on the west edge, outputs on the east edge toward the decoder, both near the middle
set_io_pin_constraint -pin_names {CLK RST_N A[0] A[1] A[2] A[3] SPEED} -region left:40-56
set_io_pin_constraint -pin_names {ADDR[0] ADDR[1] ADDR[2] ADDR[3] ADDR_N[0] ADDR_N[1] ADDR_N[2] ADDR_N[3]
  FAST RESET_N} -region right:40-56
