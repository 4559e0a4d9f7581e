* nr_lotmacro: the control, column 0 and a stand-in for columns 1 to 15
* Rows 0 and 1 are whole. The bench includes one definition of nr_idlerows for rows 2
* to 15: benches/row_loads.sp, a stand-in, or benches/row_whole.sp, the rows themselves.
.subckt nr_lotmacro VDD VSS IBIAS EN CLK RE A0 A1 A2 A3 ICODE0 ICODE1 ICODE2 PSEL0 PSEL1
+ Q0 F0 F16 F32 F48 F64 F80 F96 F112 F128 F144 F160 F176 F192 F208 F224 F240

* CONTROL
xctrl IBIAS EN CLK RE A0 A1 A2 A3 ICODE0 ICODE1 ICODE2 PSEL0 PSEL1
+ VBP VBC VCL RP RPB DIS CAPCLK T1 T2 T3 T4 TB1 TB2 TB3 TB4 RPB6 RPB7 RPB8 RPB9
+ AQ0 AQ1 AQ2 AQ3 AN0 AN1 AN2 AN3 WLEN VDD VSS nr_ctrlcore
xrow0 AN0 AN1 AN2 AN3 WLEN WL0 VDD VSS nr_row
xrow1 AQ0 AN1 AN2 AN3 WLEN WL1 VDD VSS nr_row
xidle AQ0 AQ1 AQ2 AQ3 AN0 AN1 AN2 AN3 WLEN
+ WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS nr_idlerows

* COLUMNS
xcol0 VBP VBC VCL RP RPB T1 T2 T3 T4 TB1 TB2 TB3 TB4 RPB6 RPB7 RPB8 RPB9 DIS CAPCLK
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ F0 F16 F32 F48 F64 F80 F96 F112 F128 F144 F160 F176 F192 F208 F224 F240
+ Q0 VDD VSS nr_column
xloads VBP VBC VCL RP RPB T1 T2 T3 T4 TB1 TB2 TB3 TB4 RPB6 RPB7 RPB8 RPB9 DIS CAPCLK
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VSS VDD VSS nr_colload cols=15
.ends nr_lotmacro
