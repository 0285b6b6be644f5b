* Hand-written: the tree with the VCN diode fed from a copy of the main PMOS diode, the start-up hazard of
* finding 8 in the design review. The main PMOS diode is fed through the leg whose cascodes need VCN.
.subckt dac6_unary_tree IREF IBN IBC VDD VSSB
XMNI1 xin IREF VSSB VSSB sky130_fd_pr__nfet_g5v0d10v5 L=2.62 W=1 nf=1 m=1
XMNL1 xleg IREF VSSB VSSB sky130_fd_pr__nfet_g5v0d10v5 L=2.62 W=1 nf=1 m=1
XMNI2 xin IREF VSSB VSSB sky130_fd_pr__nfet_g5v0d10v5 L=2.62 W=1 nf=1 m=1
XMNI3 xin IREF VSSB VSSB sky130_fd_pr__nfet_g5v0d10v5 L=2.62 W=1 nf=1 m=1
XMNL2 xleg IREF VSSB VSSB sky130_fd_pr__nfet_g5v0d10v5 L=2.62 W=1 nf=1 m=1
XMNI4 xin IREF VSSB VSSB sky130_fd_pr__nfet_g5v0d10v5 L=2.62 W=1 nf=1 m=1
XMNFP1 VCP IREF VSSB VSSB sky130_fd_pr__nfet_g5v0d10v5 L=2.62 W=1 nf=1 m=1
XMNIC1 IREF VCN xin VSSB sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1
XMNLC1 VGP VCN xleg VSSB sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1
XMNIC2 IREF VCN xin VSSB sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1
XMNIC3 IREF VCN xin VSSB sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1
XMNLC2 VGP VCN xleg VSSB sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1
XMNIC4 IREF VCN xin VSSB sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1
XMNDC VCN VCN VSSB VSSB sky130_fd_pr__nfet_g5v0d10v5 L=6.77 W=0.42 nf=1 m=1
XMPM yp VGP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.94 W=2 nf=1 m=1
XMPFC VCN VGP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.94 W=2 nf=1 m=1
XMPDC VCP VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=5.12 W=0.42 nf=1 m=1
XMPMC VGP VCP yp VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XMPN1 ybn1 VGP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.94 W=2 nf=1 m=1
XMPC1 ybc1 VGP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1.94 W=2 nf=1 m=1
XMPNC1 IBN VCP ybn1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XMPCC1 IBC VCP ybc1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 m=1
.ends
