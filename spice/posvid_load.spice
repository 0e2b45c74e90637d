* posvid_load: output load resistors of Posvid, and the IOUT shunt that holds the output at zero until READY

.subckt posvid_load IOUT IOUTB VSS VDDA READY

* 2.35 kOhm each, 0.60 V at 255 uA and tt
xrout IOUT VSS VSS sky130_fd_pr__res_high_po_1p41 l=9 $ 1.41 um wide, so the head resistance stays small beside the body
xroutb IOUTB VSS VSS sky130_fd_pr__res_high_po_1p41 l=9 $ same as IOUT, so both outputs see one load

* READY inverter, on VDDA
xinvp READYB READY VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long enough to leak little with READY 0.1 V below VDDA
xinvn READYB READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only drives the shunt's gates, about 0.5 ns to turn them off at ss, 1.62 V, 125 C

* IOUT shunt
* While READY is low the cells' wake current charges every CS node, and the off IOUT switches couple
* that step into IOUT. The shunt is on until READY, so IOUT stays near zero, and off in operation,
* where it only leaks (about 1.2 nA at fast_hot, 0.001 LSB).
* Three fingers of 4/0.15 over one diffusion, rows from the bottom VSS, IOUT, VSS, IOUT. A single
* finger of 296 Ohm at ss, 1.62 V, 125 C let the 9 uA coupled at wake lift IOUT by 0.86 LSB.
* The inner rows are shared, so each finger carries half of them.
xshunt1 IOUT READYB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ 12/0.15 in all, about 100 Ohm at ss, 1.62 V, 125 C and 64 Ohm at tt
xshunt2 IOUT READYB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ second finger
xshunt3 IOUT READYB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 $ third finger, top drain row out to IOUT

.ends posvid_load
