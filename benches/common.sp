* Shared bench parts: antifuse cell model, bias sink, pin driver

* ANTIFUSE CELL
* SKY130 has no antifuse, so a cell is a resistor from its select source to ground
.subckt nr_cell F VSS r=150
rcell F VSS {r}
.ends nr_cell

* BIAS SINK
* The system's reference: 2 uA into a kit NMOS diode, mirrored out of IBIAS
.subckt nr_sink IBIAS VSS iref=2u
iref VREF_SUPPLY NG {iref}
vref VREF_SUPPLY VSS 1.8
xdiode NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror IBIAS NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends nr_sink

* PIN DRIVER
* A kit buffer between the stimulus and each macro pin, for real edges and source impedance
.subckt nr_drive IN OUT VDD VSS
xbuf IN VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_2
.ends nr_drive
