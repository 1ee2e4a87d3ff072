* Generated file, do not edit: written by `cusp extract dlxtn_1` (src/cusp/extract/extract.tcl, Magic 8.3.629) from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__dlxtn_1.mag
* C-only extraction (extract no resistance; ext2spice cthresh 0): ground and coupling capacitances
* 18 transistors, the same devices as the kit's plain netlist; 76 capacitors
* ports in the plain netlist's order; w and l as the plain netlist writes them (microns under the
* combined models' .option scale=1.0u); ad and as in um^2, pd and ps in um
.subckt sky130_fd_sc_hd__dlxtn_1 D GATE_N VGND VNB VPB VPWR Q
X0 Q a_715_21# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.169 pd=1.82 as=0.10075 ps=0.96
X1 VGND D a_299_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0567 pd=0.69 as=0.1092 ps=1.36
X2 VGND GATE_N a_27_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.0567 pd=0.69 as=0.1092 ps=1.36
X3 VGND a_560_47# a_715_21# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=0.10075 pd=0.96 as=0.169 ps=1.82
X4 VGND a_715_21# a_650_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1092 pd=1.36 as=0.066 ps=0.745
X5 a_193_47# a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1092 pd=1.36 as=0.0567 ps=0.69
X6 a_465_47# a_299_47# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.066 pd=0.745 as=0.0567 ps=0.69
X7 Q a_715_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.26 pd=2.52 as=0.155 ps=1.31
X8 VPWR D a_299_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.0864 pd=0.91 as=0.1664 ps=1.8
X9 VPWR GATE_N a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.0864 pd=0.91 as=0.1664 ps=1.8
X10 VPWR a_560_47# a_715_21# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.155 pd=1.31 as=0.26 ps=2.52
X11 VPWR a_715_21# a_644_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.1092 pd=1.36 as=0.07455 ps=0.775
X12 a_193_47# a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.1664 pd=1.8 as=0.0864 ps=0.91
X13 a_465_369# a_299_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u ad=0.09575 pd=0.965 as=0.0864 ps=0.91
X14 a_560_47# a_193_47# a_465_369# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.0567 pd=0.69 as=0.09575 ps=0.965
X15 a_644_413# a_27_47# a_560_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u ad=0.07455 pd=0.775 as=0.0567 ps=0.69
X16 a_560_47# a_27_47# a_465_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.054 pd=0.66 as=0.066 ps=0.745
X17 a_650_47# a_193_47# a_560_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u ad=0.066 pd=0.745 as=0.054 ps=0.66
C0 D VGND 0.01842f
C1 D VNB 0.10714f
C2 D VPB 0.07194f
C3 D VPWR 0.01677f
C4 D a_193_47# 0.0346f
C5 D a_27_47# 0.04776f
C6 D a_299_47# 0.19801f
C7 D a_560_47# 0
C8 GATE_N VGND 0.01908f
C9 GATE_N VNB 0.16232f
C10 GATE_N VPB 0.07017f
C11 GATE_N VPWR 0.01924f
C12 GATE_N a_193_47# 0.00174f
C13 GATE_N a_27_47# 0.19108f
C14 Q VGND 0.05423f
C15 Q VNB 0.08418f
C16 Q VPB 0.01265f
C17 Q VPWR 0.1112f
C18 Q a_193_47# 0
C19 Q a_27_47# 0
C20 Q a_560_47# 0.00162f
C21 Q a_715_21# 0.0612f
C22 VGND VNB 0.65074f
C23 VGND VPB 0.01303f
C24 VGND VPWR 0.06294f
C25 VGND a_193_47# 0.04646f
C26 VGND a_27_47# 0.19715f
C27 VGND a_299_47# 0.09085f
C28 VGND a_465_369# 0
C29 VGND a_465_47# 0.00831f
C30 VGND a_560_47# 0.13936f
C31 VGND a_644_413# 0
C32 VGND a_650_47# 0.00396f
C33 VGND a_715_21# 0.15668f
C34 VNB VPB 1.13634f
C35 VNB VPWR 0.50455f
C36 VNB a_193_47# 0.11439f
C37 VNB a_27_47# 0.25148f
C38 VNB a_299_47# 0.09242f
C39 VNB a_560_47# 0.12199f
C40 VNB a_715_21# 0.18432f
C41 VPB VPWR 0.14338f
C42 VPB a_193_47# 0.11761f
C43 VPB a_27_47# 0.15036f
C44 VPB a_299_47# 0.06543f
C45 VPB a_560_47# 0.07018f
C46 VPB a_715_21# 0.15291f
C47 VPWR a_193_47# 0.21055f
C48 VPWR a_27_47# 0.16237f
C49 VPWR a_299_47# 0.13036f
C50 VPWR a_465_369# 0.01233f
C51 VPWR a_465_47# 0
C52 VPWR a_560_47# 0.15534f
C53 VPWR a_644_413# 0.00239f
C54 VPWR a_650_47# 0
C55 VPWR a_715_21# 0.22312f
C56 a_193_47# a_27_47# 0.55521f
C57 a_193_47# a_299_47# 0.2149f
C58 a_193_47# a_465_369# 0.00773f
C59 a_193_47# a_465_47# 0
C60 a_193_47# a_560_47# 0.02484f
C61 a_193_47# a_715_21# 0.05311f
C62 a_27_47# a_299_47# 0.10813f
C63 a_27_47# a_465_47# 0.00256f
C64 a_27_47# a_560_47# 0.18211f
C65 a_27_47# a_644_413# 0
C66 a_27_47# a_650_47# 0
C67 a_27_47# a_715_21# 0.03843f
C68 a_299_47# a_465_47# 0.00124f
C69 a_299_47# a_560_47# 0.00718f
C70 a_299_47# a_650_47# 0
C71 a_465_369# a_560_47# 0.00286f
C72 a_465_47# a_560_47# 0.00207f
C73 a_560_47# a_644_413# 0.00787f
C74 a_560_47# a_650_47# 0.00652f
C75 a_560_47# a_715_21# 0.30043f
.ends
