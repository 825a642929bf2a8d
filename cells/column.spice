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

* WIRE LOAD
* Cells are drawn at 4.0 um across and 3.2 um down, and a minimum-pitch Metal2 or Metal3 line
* is taken at 0.16 fF/um, so each bitline gets 0.51 fF and each word line 0.64 fF a cell.
XWIRE_RBL RBL VSS cparasitic c=8.2f
XWIRE_WBL WBL VSS cparasitic c=8.2f
XWIRE_WBLB WBLB VSS cparasitic c=8.2f
XWIRE_WWL0 WWL0 VSS cparasitic c=0.64f
XWIRE_WWL1 WWL1 VSS cparasitic c=0.64f
XWIRE_WWL2 WWL2 VSS cparasitic c=0.64f
XWIRE_WWL3 WWL3 VSS cparasitic c=0.64f
XWIRE_WWL4 WWL4 VSS cparasitic c=0.64f
XWIRE_WWL5 WWL5 VSS cparasitic c=0.64f
XWIRE_WWL6 WWL6 VSS cparasitic c=0.64f
XWIRE_WWL7 WWL7 VSS cparasitic c=0.64f
XWIRE_WWL8 WWL8 VSS cparasitic c=0.64f
XWIRE_WWL9 WWL9 VSS cparasitic c=0.64f
XWIRE_WWL10 WWL10 VSS cparasitic c=0.64f
XWIRE_WWL11 WWL11 VSS cparasitic c=0.64f
XWIRE_WWL12 WWL12 VSS cparasitic c=0.64f
XWIRE_WWL13 WWL13 VSS cparasitic c=0.64f
XWIRE_WWL14 WWL14 VSS cparasitic c=0.64f
XWIRE_WWL15 WWL15 VSS cparasitic c=0.64f
XWIRE_RWL0 RWL0 VSS cparasitic c=0.64f
XWIRE_RWL1 RWL1 VSS cparasitic c=0.64f
XWIRE_RWL2 RWL2 VSS cparasitic c=0.64f
XWIRE_RWL3 RWL3 VSS cparasitic c=0.64f
XWIRE_RWL4 RWL4 VSS cparasitic c=0.64f
XWIRE_RWL5 RWL5 VSS cparasitic c=0.64f
XWIRE_RWL6 RWL6 VSS cparasitic c=0.64f
XWIRE_RWL7 RWL7 VSS cparasitic c=0.64f
XWIRE_RWL8 RWL8 VSS cparasitic c=0.64f
XWIRE_RWL9 RWL9 VSS cparasitic c=0.64f
XWIRE_RWL10 RWL10 VSS cparasitic c=0.64f
XWIRE_RWL11 RWL11 VSS cparasitic c=0.64f
XWIRE_RWL12 RWL12 VSS cparasitic c=0.64f
XWIRE_RWL13 RWL13 VSS cparasitic c=0.64f
XWIRE_RWL14 RWL14 VSS cparasitic c=0.64f
XWIRE_RWL15 RWL15 VSS cparasitic c=0.64f
.ends column
