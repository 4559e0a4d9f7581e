* nr_colcore: one column's analog core (the drawn core)
.subckt nr_colcore VBP VBC VCL RP RPB T1 T2 T3 T4 TB1 TB2 TB3 TB4 RPB6 RPB7 RPB8 RPB9 DIS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15
+ BL SO VDD VSS

* CURRENT SOURCE
xdac VBP VBC VCL RP RPB T1 T2 T3 T4 TB1 TB2 TB3 TB4 RPB6 RPB7 RPB8 RPB9 BL VDD VSS nr_dac

* SELECT AND DISCHARGE
xsel WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 F11 F12 F13 F14 F15 BL DIS VSS nr_colsel

* SENSE
xsense BL SO VDD VSS nr_sense

.ends nr_colcore
