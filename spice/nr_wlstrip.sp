* nr_wlstrip: the sixteen wordline drivers of the drawn strip, one for each row
* Driver k takes its row's decoded select SELk and the common enable WLEN, and drives WLk
* into the core's wordline track k at the strip's right edge (spice/nr_ctrl.sp, nr_row).
.subckt nr_wlstrip SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

xdrv0 SEL0 WLEN WL0 VDD VSS nr_wldrv
xdrv1 SEL1 WLEN WL1 VDD VSS nr_wldrv
xdrv2 SEL2 WLEN WL2 VDD VSS nr_wldrv
xdrv3 SEL3 WLEN WL3 VDD VSS nr_wldrv
xdrv4 SEL4 WLEN WL4 VDD VSS nr_wldrv
xdrv5 SEL5 WLEN WL5 VDD VSS nr_wldrv
xdrv6 SEL6 WLEN WL6 VDD VSS nr_wldrv
xdrv7 SEL7 WLEN WL7 VDD VSS nr_wldrv
xdrv8 SEL8 WLEN WL8 VDD VSS nr_wldrv
xdrv9 SEL9 WLEN WL9 VDD VSS nr_wldrv
xdrv10 SEL10 WLEN WL10 VDD VSS nr_wldrv
xdrv11 SEL11 WLEN WL11 VDD VSS nr_wldrv
xdrv12 SEL12 WLEN WL12 VDD VSS nr_wldrv
xdrv13 SEL13 WLEN WL13 VDD VSS nr_wldrv
xdrv14 SEL14 WLEN WL14 VDD VSS nr_wldrv
xdrv15 SEL15 WLEN WL15 VDD VSS nr_wldrv
.ends nr_wlstrip
