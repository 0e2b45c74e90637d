* posvid10_lsb_switch: driver and switch pair of Posvid10's binary cells (0.25 to 1 uA)

.subckt posvid10_lsb_switch VDDA VSS D CS IOUT IOUTB VHOLD

* driver, posvid_switch's with its sizes, so both cells cross and hold their gates alike
* inverter D to DB
xinvp DB D VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, DB only drives two small gates
xinvn DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall holds GB low until GA is down, and leaks little in power-down

* buffer A, IOUT switch gate
xupa VDDA DB GA VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak short lvt follower, raises the off gate to VDDA less its threshold
xdna GA D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down, so the gates cross near 0 V
xhda GA VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold sink, one of the bias block's hold diodes (25 nA), stops the off gate near VDDA - Vth

* buffer B, IOUTB switch gate
xupb VDDA D GB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the A follower
xdnb GB DB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the A pull-down
xhdb GB VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the A hold sink

* switch pair, own n-well on CS
* Posvid's pair of 4 um lvt switches carries 0.25 uA at ff and 125 C with some 20 mV of VSG, so CS
* sat that close to the near output and the other switch's drain, on the far output, was forward
* biased into the well by about 0.5 V. One lvt finger of 1/1 a side needs 0.21 V there, and 0.79 V
* at 1 uA and slow_cold. Narrower or longer fingers hold CS higher still, but the linearity sweep's
* warm start then fails at many points at slow_cold (0.6/1 fell back to gmin stepping at 25 of the
* first 64 codes, 1/1 at 2). A regular-Vt pair of Posvid's size needs 0.58 V at ff but 1.05 V at
* slow_cold, where CS then takes most of the cascodes' headroom.
xswa IOUT GA CS CS sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/1 lvt: long for VSG at ff and 125 C, lvt for headroom at slow_cold, 1 um for the sweep's convergence
xswb IOUTB GB CS CS sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the IOUT switch

.ends posvid10_lsb_switch
