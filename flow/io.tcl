# Pin sides: the cell drives face the switch row, the core's signals come in from below
set_io_pin_constraint -pin_names {cells*} -region top:*
set_io_pin_constraint -pin_names {clk pd code* ready} -region bottom:*
