# Flow: detailed routing took 10 minutes on pins beside the power straps

## Symptom

The first run of posvid_logic through the stock flow took 11 minutes on two cores, 10 of them in
detailed routing, for a block of about 420 cells. The router reached 6 violations by its sixth
iteration and then spent its stubborn-tile iterations (one to two minutes each) on them. It ended
clean after 30 iterations. The six that stayed were met3 spacings between VSS and cell output
pins, for example `cells[62]` at x = 96.9 um on the right edge of a 97.9 um die.

## Cause

The pin placer spread the 76 pins over all four edges, with met3 pins on the left and right. At
that die size the last met4 strap of the grid (VSS) runs from x = 95.57 to 97.17 um, and its via
stacks down to the met1 rails leave VSS on met3 up to 97.16 um. The met3 pins on the right edge
start at 97.14 um, so the router had to take their access past those vias.

## Fix

flow/io.tcl puts the 65 cell outputs on the top edge, facing the switch row, and CLK, PD, CODE
and READY on the bottom edge, so every pin is on met2. CORE_MARGIN = 4 also moves the straps
further from the die edge. The detailed route then ended clean after 4 iterations in 27 s, and
the whole flow takes 77 to 80 s on two cores.
