* posvid_switch: deglitch driver and switch pair of one Posvid cell

.subckt posvid_switch VDDA VSS D CS IOUT IOUTB VHOLD

* inverter D to DB
xinvp DB D VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, DB only drives two small gates
xinvn DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall holds GB low until GA is down, and leaks little in power-down

* buffer A, IOUT switch gate
* The followers are kept short on purpose. A long follower couples DB into its gate node through
* its Cgs and lifted the crossing to 0.2 V at slow_cold.
* The off switch's source follows the output that its cell steers to, up to 0.74 V at ss, 1.62 V,
* 125 C. An lvt follower with a quarter of the former hold current puts the off gate 0.35 V above
* it there, so a switch leaks about 0.1 nA in place of 4.7 nA, and the gate still settles within
* some 20 ns of an edge.
xupa VDDA DB GA VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak lvt follower, a sixteenth of the pull-down, raises the off gate by its lower threshold
xdna GA D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down, so the gates cross near 0 V
xhda GA VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold sink, one of the bias block's 40 hold diodes (25 nA), stops the off gate near VDDA - Vth

* buffer B, IOUTB switch gate
xupb VDDA D GB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the A follower
xdnb GB DB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the A pull-down
xhdb GB VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the A hold sink

* switch pair, in the driver's n-well on VDDA
* The well sits on VDDA, not on CS. A cell steered to the low output holds CS only one VSG above it
* (0.09 V at ff and 125 C), so on a well tied to CS the other switch's drain, on the high output at
* up to 0.73 V, would be forward biased into it and pass current between the outputs. On VDDA every
* junction stays reverse biased, at the cost of about 70 mV more CS at slow_cold and full scale.
* Each switch is two fingers of 2 um around a shared drain, which keeps the drain's junction small.
* Each finger carries half of the shared drain.
xswa1 IOUT GA CS VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ lvt, 4 um in all at 4 uA keeps CS near 0.79 V at slow_cold
xswa2 IOUT GA CS VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ second finger
xswb1 IOUTB GB CS VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ matches the IOUT switch
xswb2 IOUTB GB CS VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ second finger

.ends posvid_switch
