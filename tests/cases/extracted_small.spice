* nr_colcore, a small extraction written for the stand-in wiring test
.subckt nr_colcore VBP VCL RP RPB BL VDD VSS
X0 steer0 RP VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 steer1 RP VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 steer2 RP VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 steer3 RP VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 steer4 RP VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 steer5 RP VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X6 steer6 RP VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 steer7 RP VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X8 steer8 RP VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C0 RP VCL 3.4f
C1 RP VCL 1e-16
C2 BL steer3 0.5f
C3 BL steer7 0.5f
C4 VBP mid1 2f
C5 VDD RPB 1f
C6 BL VSS 10f
.ends
