* Array load for the bias testbenches: 64 unary cells of four units and one cascode

.subckt bias_array_load VDDA VBP VBC CS

XU0_0 mid0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU0_1 mid0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU0_2 mid0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU0_3 mid0 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC0 CS VBC mid0 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1_0 mid1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU1_1 mid1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU1_2 mid1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU1_3 mid1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC1 CS VBC mid1 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_0 mid2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU2_1 mid2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU2_2 mid2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU2_3 mid2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC2 CS VBC mid2 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_0 mid3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU3_1 mid3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU3_2 mid3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU3_3 mid3 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC3 CS VBC mid3 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_0 mid4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU4_1 mid4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU4_2 mid4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU4_3 mid4 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC4 CS VBC mid4 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_0 mid5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU5_1 mid5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU5_2 mid5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU5_3 mid5 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC5 CS VBC mid5 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU6_0 mid6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU6_1 mid6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU6_2 mid6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU6_3 mid6 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC6 CS VBC mid6 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU7_0 mid7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU7_1 mid7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU7_2 mid7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU7_3 mid7 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC7 CS VBC mid7 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU8_0 mid8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU8_1 mid8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU8_2 mid8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU8_3 mid8 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC8 CS VBC mid8 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU9_0 mid9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU9_1 mid9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU9_2 mid9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU9_3 mid9 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC9 CS VBC mid9 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU10_0 mid10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU10_1 mid10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU10_2 mid10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU10_3 mid10 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC10 CS VBC mid10 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU11_0 mid11 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU11_1 mid11 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU11_2 mid11 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU11_3 mid11 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC11 CS VBC mid11 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU12_0 mid12 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU12_1 mid12 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU12_2 mid12 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU12_3 mid12 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC12 CS VBC mid12 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU13_0 mid13 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU13_1 mid13 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU13_2 mid13 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU13_3 mid13 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC13 CS VBC mid13 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU14_0 mid14 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU14_1 mid14 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU14_2 mid14 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU14_3 mid14 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC14 CS VBC mid14 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU15_0 mid15 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU15_1 mid15 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU15_2 mid15 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU15_3 mid15 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC15 CS VBC mid15 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU16_0 mid16 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU16_1 mid16 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU16_2 mid16 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU16_3 mid16 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC16 CS VBC mid16 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU17_0 mid17 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU17_1 mid17 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU17_2 mid17 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU17_3 mid17 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC17 CS VBC mid17 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU18_0 mid18 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU18_1 mid18 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU18_2 mid18 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU18_3 mid18 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC18 CS VBC mid18 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU19_0 mid19 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU19_1 mid19 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU19_2 mid19 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU19_3 mid19 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC19 CS VBC mid19 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU20_0 mid20 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU20_1 mid20 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU20_2 mid20 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU20_3 mid20 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC20 CS VBC mid20 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU21_0 mid21 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU21_1 mid21 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU21_2 mid21 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU21_3 mid21 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC21 CS VBC mid21 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU22_0 mid22 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU22_1 mid22 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU22_2 mid22 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU22_3 mid22 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC22 CS VBC mid22 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU23_0 mid23 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU23_1 mid23 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU23_2 mid23 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU23_3 mid23 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC23 CS VBC mid23 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU24_0 mid24 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU24_1 mid24 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU24_2 mid24 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU24_3 mid24 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC24 CS VBC mid24 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU25_0 mid25 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU25_1 mid25 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU25_2 mid25 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU25_3 mid25 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC25 CS VBC mid25 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU26_0 mid26 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU26_1 mid26 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU26_2 mid26 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU26_3 mid26 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC26 CS VBC mid26 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU27_0 mid27 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU27_1 mid27 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU27_2 mid27 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU27_3 mid27 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC27 CS VBC mid27 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU28_0 mid28 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU28_1 mid28 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU28_2 mid28 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU28_3 mid28 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC28 CS VBC mid28 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU29_0 mid29 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU29_1 mid29 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU29_2 mid29 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU29_3 mid29 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC29 CS VBC mid29 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU30_0 mid30 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU30_1 mid30 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU30_2 mid30 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU30_3 mid30 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC30 CS VBC mid30 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU31_0 mid31 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU31_1 mid31 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU31_2 mid31 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU31_3 mid31 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC31 CS VBC mid31 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU32_0 mid32 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU32_1 mid32 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU32_2 mid32 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU32_3 mid32 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC32 CS VBC mid32 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU33_0 mid33 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU33_1 mid33 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU33_2 mid33 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU33_3 mid33 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC33 CS VBC mid33 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU34_0 mid34 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU34_1 mid34 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU34_2 mid34 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU34_3 mid34 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC34 CS VBC mid34 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU35_0 mid35 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU35_1 mid35 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU35_2 mid35 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU35_3 mid35 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC35 CS VBC mid35 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU36_0 mid36 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU36_1 mid36 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU36_2 mid36 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU36_3 mid36 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC36 CS VBC mid36 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU37_0 mid37 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU37_1 mid37 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU37_2 mid37 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU37_3 mid37 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC37 CS VBC mid37 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU38_0 mid38 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU38_1 mid38 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU38_2 mid38 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU38_3 mid38 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC38 CS VBC mid38 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU39_0 mid39 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU39_1 mid39 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU39_2 mid39 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU39_3 mid39 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC39 CS VBC mid39 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU40_0 mid40 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU40_1 mid40 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU40_2 mid40 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU40_3 mid40 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC40 CS VBC mid40 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU41_0 mid41 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU41_1 mid41 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU41_2 mid41 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU41_3 mid41 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC41 CS VBC mid41 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU42_0 mid42 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU42_1 mid42 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU42_2 mid42 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU42_3 mid42 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC42 CS VBC mid42 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU43_0 mid43 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU43_1 mid43 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU43_2 mid43 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU43_3 mid43 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC43 CS VBC mid43 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU44_0 mid44 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU44_1 mid44 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU44_2 mid44 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU44_3 mid44 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC44 CS VBC mid44 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU45_0 mid45 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU45_1 mid45 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU45_2 mid45 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU45_3 mid45 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC45 CS VBC mid45 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU46_0 mid46 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU46_1 mid46 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU46_2 mid46 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU46_3 mid46 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC46 CS VBC mid46 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU47_0 mid47 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU47_1 mid47 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU47_2 mid47 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU47_3 mid47 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC47 CS VBC mid47 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU48_0 mid48 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU48_1 mid48 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU48_2 mid48 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU48_3 mid48 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC48 CS VBC mid48 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU49_0 mid49 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU49_1 mid49 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU49_2 mid49 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU49_3 mid49 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC49 CS VBC mid49 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU50_0 mid50 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU50_1 mid50 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU50_2 mid50 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU50_3 mid50 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC50 CS VBC mid50 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU51_0 mid51 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU51_1 mid51 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU51_2 mid51 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU51_3 mid51 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC51 CS VBC mid51 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU52_0 mid52 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU52_1 mid52 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU52_2 mid52 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU52_3 mid52 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC52 CS VBC mid52 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU53_0 mid53 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU53_1 mid53 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU53_2 mid53 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU53_3 mid53 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC53 CS VBC mid53 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU54_0 mid54 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU54_1 mid54 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU54_2 mid54 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU54_3 mid54 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC54 CS VBC mid54 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU55_0 mid55 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU55_1 mid55 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU55_2 mid55 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU55_3 mid55 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC55 CS VBC mid55 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU56_0 mid56 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU56_1 mid56 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU56_2 mid56 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU56_3 mid56 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC56 CS VBC mid56 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU57_0 mid57 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU57_1 mid57 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU57_2 mid57 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU57_3 mid57 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC57 CS VBC mid57 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU58_0 mid58 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU58_1 mid58 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU58_2 mid58 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU58_3 mid58 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC58 CS VBC mid58 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU59_0 mid59 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU59_1 mid59 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU59_2 mid59 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU59_3 mid59 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC59 CS VBC mid59 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU60_0 mid60 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU60_1 mid60 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU60_2 mid60 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU60_3 mid60 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC60 CS VBC mid60 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU61_0 mid61 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU61_1 mid61 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU61_2 mid61 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU61_3 mid61 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC61 CS VBC mid61 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU62_0 mid62 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU62_1 mid62 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU62_2 mid62 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU62_3 mid62 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC62 CS VBC mid62 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU63_0 mid63 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU63_1 mid63 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU63_2 mid63 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XU63_3 mid63 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XC63 CS VBC mid63 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias_array_load

* Hold line load for the bias testbenches: the hold sinks of 65 switch cells
* Each cell has one gate off (drain at GOFF, which stands for the off gate's level) and one on (drain at VSS).

.subckt bias_hold_load VHOLD GOFF VSS

XHOFF0 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON0 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF1 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON1 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF2 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON2 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF3 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON3 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF4 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON4 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF5 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON5 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF6 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON6 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF7 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON7 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF8 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON8 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF9 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON9 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF10 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON10 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF11 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON11 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF12 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON12 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF13 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON13 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF14 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON14 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF15 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON15 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF16 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON16 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF17 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON17 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF18 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON18 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF19 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON19 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF20 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON20 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF21 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON21 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF22 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON22 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF23 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON23 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF24 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON24 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF25 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON25 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF26 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON26 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF27 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON27 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF28 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON28 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF29 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON29 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF30 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON30 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF31 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON31 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF32 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON32 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF33 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON33 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF34 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON34 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF35 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON35 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF36 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON36 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF37 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON37 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF38 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON38 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF39 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON39 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF40 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON40 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF41 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON41 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF42 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON42 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF43 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON43 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF44 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON44 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF45 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON45 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF46 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON46 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF47 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON47 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF48 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON48 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF49 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON49 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF50 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON50 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF51 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON51 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF52 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON52 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF53 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON53 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF54 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON54 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF55 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON55 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF56 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON56 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF57 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON57 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF58 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON58 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF59 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON59 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF60 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON60 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF61 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON61 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF62 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON62 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF63 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON63 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOFF64 GOFF VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHON64 VSS VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias_hold_load
