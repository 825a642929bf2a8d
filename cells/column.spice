.include bitcell.spice
.include sense_buffer.spice

.subckt column WBL WBLB WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8
+ WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10
+ RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 PCH_B SAE RBL SO VDD VSS
* BIT CELLS
XB0 WBL WBLB WWL0 RWL0 RBL VDD VSS bitcell
XB1 WBL WBLB WWL1 RWL1 RBL VDD VSS bitcell
XB2 WBL WBLB WWL2 RWL2 RBL VDD VSS bitcell
XB3 WBL WBLB WWL3 RWL3 RBL VDD VSS bitcell
XB4 WBL WBLB WWL4 RWL4 RBL VDD VSS bitcell
XB5 WBL WBLB WWL5 RWL5 RBL VDD VSS bitcell
XB6 WBL WBLB WWL6 RWL6 RBL VDD VSS bitcell
XB7 WBL WBLB WWL7 RWL7 RBL VDD VSS bitcell
XB8 WBL WBLB WWL8 RWL8 RBL VDD VSS bitcell
XB9 WBL WBLB WWL9 RWL9 RBL VDD VSS bitcell
XB10 WBL WBLB WWL10 RWL10 RBL VDD VSS bitcell
XB11 WBL WBLB WWL11 RWL11 RBL VDD VSS bitcell
XB12 WBL WBLB WWL12 RWL12 RBL VDD VSS bitcell
XB13 WBL WBLB WWL13 RWL13 RBL VDD VSS bitcell
XB14 WBL WBLB WWL14 RWL14 RBL VDD VSS bitcell
XB15 WBL WBLB WWL15 RWL15 RBL VDD VSS bitcell

* PRECHARGE AND SENSE
XPRECHARGE RBL PCH_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ restores RBL within a few ns at ss 0.75 V
XSENSE RBL SAE SO VDD VSS sense_buffer
.ends column
