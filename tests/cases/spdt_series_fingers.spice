* An excerpt of mt_core_spdt as Magic extracted it: throw 2's series fingers, its gate
* resistor and one shunt finger, under the first ports of its header
.subckt mt_core_spdt RFI RFA1 RFB1 RFA2 RFB2 GS1 GT1 GS2 GT2 GTT VDNW VPW VSS VSS1 VSS2 VSST
X1 RFA2 xseries_2_g1 RFI PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X24 RFA2 xseries_2_g1 RFI PWS_2 sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X38 RFI xseries_2_g1 RFA2 PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X48 RFA2 xseries_2_g1 RFI PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X57 RFA2 xseries_2_g1 RFI PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X89 RFI xseries_2_g1 RFA2 PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X133 RFA2 xseries_2_g1 RFI PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X149 RFI xseries_2_g1 RFA2 PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X171 RFI xseries_2_g1 RFA2 PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X183 RFA2 xseries_2_g1 RFI PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X209 RFA2 xseries_2_g1 RFI PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X223 RFI xseries_2_g1 RFA2 PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X239 RFI xseries_2_g1 RFA2 PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X240 GS2 xseries_2_g1 VDNW sky130_fd_pr__res_high_po_0p35 l=36.66
X251 RFI xseries_2_g1 RFA2 PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X261 RFA2 xseries_2_g1 RFI PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X276 RFA2 xseries_2_g1 RFI PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X294 RFI xseries_2_g1 RFA2 PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X316 RFI xseries_2_g1 RFA2 PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X332 RFA2 xseries_2_g1 RFI PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X352 RFA2 xseries_2_g1 RFI PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X363 RFI xseries_2_g1 RFA2 PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X413 RFA2 xseries_2_g1 RFI PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X451 RFI xseries_2_g1 RFA2 PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X454 RFI xseries_2_g1 RFA2 PWS_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X0 VSS2 xshunt1_2_ga2 xshunt1_2_mida PW1A2_2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
.ends
