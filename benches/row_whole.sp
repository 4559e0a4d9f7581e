* nr_idlerows: rows 2 to 15 of nr_ctrl
.subckt nr_idlerows AQ0 AQ1 AQ2 AQ3 AN0 AN1 AN2 AN3 WLEN
+ WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
xrow2 AN0 AQ1 AN2 AN3 WLEN WL2 VDD VSS nr_row
xrow3 AQ0 AQ1 AN2 AN3 WLEN WL3 VDD VSS nr_row
xrow4 AN0 AN1 AQ2 AN3 WLEN WL4 VDD VSS nr_row
xrow5 AQ0 AN1 AQ2 AN3 WLEN WL5 VDD VSS nr_row
xrow6 AN0 AQ1 AQ2 AN3 WLEN WL6 VDD VSS nr_row
xrow7 AQ0 AQ1 AQ2 AN3 WLEN WL7 VDD VSS nr_row
xrow8 AN0 AN1 AN2 AQ3 WLEN WL8 VDD VSS nr_row
xrow9 AQ0 AN1 AN2 AQ3 WLEN WL9 VDD VSS nr_row
xrow10 AN0 AQ1 AN2 AQ3 WLEN WL10 VDD VSS nr_row
xrow11 AQ0 AQ1 AN2 AQ3 WLEN WL11 VDD VSS nr_row
xrow12 AN0 AN1 AQ2 AQ3 WLEN WL12 VDD VSS nr_row
xrow13 AQ0 AN1 AQ2 AQ3 WLEN WL13 VDD VSS nr_row
xrow14 AN0 AQ1 AQ2 AQ3 WLEN WL14 VDD VSS nr_row
xrow15 AQ0 AQ1 AQ2 AQ3 WLEN WL15 VDD VSS nr_row
.ends nr_idlerows
