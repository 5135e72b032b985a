v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=VOUT}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=CLK}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xCKB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 0 0 1 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 lab=CLKB}
C {sky130_stdcells/nor2b_2.sym} 200 0 0 0 {name=xPH1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140 -20 0 1 {name=l3 lab=CLK}
C {devices/lab_pin.sym} 140 20 0 1 {name=l4 lab=F2}
C {devices/lab_pin.sym} 260 0 0 0 {name=l5 lab=X1}
C {sky130_stdcells/nor2b_2.sym} 400 0 0 0 {name=xPH2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 340 -20 0 1 {name=l6 lab=CLKB}
C {devices/lab_pin.sym} 340 20 0 1 {name=l7 lab=F1}
C {devices/lab_pin.sym} 460 0 0 0 {name=l8 lab=X2}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 600 0 0 0 {name=xFB1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 0 0 1 {name=l9 lab=CA}
C {devices/lab_pin.sym} 640 0 0 0 {name=l10 lab=F1}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 800 0 0 0 {name=xFB2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 0 0 1 {name=l11 lab=CB}
C {devices/lab_pin.sym} 840 0 0 0 {name=l12 lab=F2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1000 0 0 0 {name=xDY1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960 0 0 1 {name=l13 lab=X1}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l14 lab=Y1}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 1200 0 0 0 {name=xDY2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l15 lab=X2}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l16 lab=Y2}
C {sky130_stdcells/nor2_2.sym} 1400 0 0 0 {name=xWA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1340 -20 0 1 {name=l17 lab=X1}
C {devices/lab_pin.sym} 1340 20 0 1 {name=l18 lab=Y1}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l19 lab=WA}
C {sky130_stdcells/nor2_2.sym} 0 160 0 0 {name=xWB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 140 0 1 {name=l20 lab=X2}
C {devices/lab_pin.sym} -60 180 0 1 {name=l21 lab=Y2}
C {devices/lab_pin.sym} 60 160 0 0 {name=l22 lab=WB}
C {sky130_stdcells/and2_1.sym} 200 160 0 0 {name=xKA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140 140 0 1 {name=l23 lab=X1}
C {devices/lab_pin.sym} 140 180 0 1 {name=l24 lab=Y1}
C {devices/lab_pin.sym} 260 160 0 0 {name=l25 lab=K1}
C {sky130_stdcells/and2_1.sym} 400 160 0 0 {name=xKB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 340 140 0 1 {name=l26 lab=X2}
C {devices/lab_pin.sym} 340 180 0 1 {name=l27 lab=Y2}
C {devices/lab_pin.sym} 460 160 0 0 {name=l28 lab=K2}
C {sky130_stdcells/buf_12.sym} 600 160 0 0 {name=xDCA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 160 0 1 {name=l29 lab=WA}
C {devices/lab_pin.sym} 640 160 0 0 {name=l30 lab=CA}
C {sky130_stdcells/buf_12.sym} 800 160 0 0 {name=xDCB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760 160 0 1 {name=l31 lab=WB}
C {devices/lab_pin.sym} 840 160 0 0 {name=l32 lab=CB}
C {sky130_stdcells/buf_2.sym} 1000 160 0 0 {name=xDKA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960 160 0 1 {name=l33 lab=K1}
C {devices/lab_pin.sym} 1040 160 0 0 {name=l34 lab=KA}
C {sky130_stdcells/buf_2.sym} 1200 160 0 0 {name=xDKB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 160 0 1 {name=l35 lab=K2}
C {devices/lab_pin.sym} 1240 160 0 0 {name=l36 lab=KB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 160 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l37 lab=A}
C {devices/lab_pin.sym} 1400 190 0 0 {name=l38 lab=CA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 0 {name=l39 lab=B}
C {devices/lab_pin.sym} 0 350 0 0 {name=l40 lab=CB}
C {sky130_fd_pr/cap_mim_m3_2.sym} 200 320 0 0 {name=C1S model=cap_mim_m3_2 W=28.265 L=29.33 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 200 290 0 0 {name=l41 lab=CA}
C {devices/lab_pin.sym} 200 350 0 0 {name=l42 lab=A}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 320 0 0 {name=C2S model=cap_mim_m3_2 W=28.265 L=29.33 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 400 290 0 0 {name=l43 lab=CB}
C {devices/lab_pin.sym} 400 350 0 0 {name=l44 lab=B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 320 0 0 {name=CG1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 290 0 0 {name=l45 lab=GA}
C {devices/lab_pin.sym} 600 350 0 0 {name=l46 lab=KA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=CG2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 0 {name=l47 lab=GB}
C {devices/lab_pin.sym} 800 350 0 0 {name=l48 lab=KB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 320 0 0 {name=CO model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l49 lab=VOUT}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 320 0 0 {name=MN1 L=0.5 W=16 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1180 320 0 1 {name=l52 lab=GA}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l53 lab=A}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 320 0 0 {name=MN2 L=0.5 W=16 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1380 320 0 1 {name=l56 lab=GB}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l57 lab=B}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=MA1 L=0.5 W=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} -20 480 0 1 {name=l60 lab=GB}
C {devices/lab_pin.sym} 20 510 0 0 {name=l61 lab=GA}
C {devices/lab_pin.sym} 20 480 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 480 0 0 {name=MA2 L=0.5 W=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 180 480 0 1 {name=l64 lab=GA}
C {devices/lab_pin.sym} 220 510 0 0 {name=l65 lab=GB}
C {devices/lab_pin.sym} 220 480 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 480 0 0 {name=MP1 L=0.5 W=24 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 0 {name=l67 lab=VOUT}
C {devices/lab_pin.sym} 380 480 0 1 {name=l68 lab=B}
C {devices/lab_pin.sym} 420 450 0 0 {name=l69 lab=A}
C {devices/lab_pin.sym} 420 480 0 0 {name=l70 lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 480 0 0 {name=MP2 L=0.5 W=24 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 0 {name=l71 lab=VOUT}
C {devices/lab_pin.sym} 580 480 0 1 {name=l72 lab=A}
C {devices/lab_pin.sym} 620 450 0 0 {name=l73 lab=B}
C {devices/lab_pin.sym} 620 480 0 0 {name=l74 lab=VOUT}
