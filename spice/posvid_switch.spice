* posvid_switch: deglitch driver and switch pair of one Posvid cell

.subckt posvid_switch VDDA VSS D CS IOUT IOUTB VHOLD

* inverter D to DB
xinvp DB D VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, DB only drives two small gates
xinvn DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall holds GB low until GA is down, and leaks little in power-down

* buffer A, IOUT switch gate
* The followers are kept short on purpose. A long follower couples DB into its gate node through
* its Cgs and lifted the crossing to 0.2 V at slow_cold.
xupa VDDA DB GA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak follower, a sixteenth of the pull-down
xdna GA D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down, so the gates cross near 0 V
xhda GA VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold sink, a tenth of the bias block's hold diode (0.1 uA), stops the off gate near VDDA - Vth

* buffer B, IOUTB switch gate
xupb VDDA D GB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the A follower
xdnb GB DB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the A pull-down
xhdb GB VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the A hold sink

* switch pair, own n-well on CS
* Each switch is two fingers of 2 um around a shared drain, which has half the junction area of a
* single 4 um finger and almost no outer sidewall. That junction to the well couples CS into the
* output when the cell wakes. Each finger carries half of the shared drain.
xswa1 IOUT GA CS CS sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ lvt, 4 um in all at 4 uA keeps CS near 0.7 V at slow_cold
xswa2 IOUT GA CS CS sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ second finger
xswb1 IOUTB GB CS CS sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ matches the IOUT switch
xswb2 IOUTB GB CS CS sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ second finger

.ends posvid_switch
