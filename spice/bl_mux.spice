* bit-line multiplexer
.subckt bl_mux FORCE SENSE BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLC0 BLC1 BLC2 BLC3 BLC4 BLC5 BLC6 BLC7 BLC8 BLC9 BLC10 BLC11 BLC12 BLC13 BLC14 BLC15 SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7 SEL1_8 SEL1_9 SEL1_10 SEL1_11 SEL1_12 SEL1_13 SEL1_14 SEL1_15 SEL1_16 SEL1_17 SEL1_18 SEL1_19 SEL1_20 SEL1_21 SEL1_22 SEL1_23 SEL1_24 SEL1_25 SEL1_26 SEL1_27 SEL1_28 SEL1_29 SEL1_30 SEL1_31 SEL2_0 SEL2_1 SEL2_2 SEL2_3 VDD VDDH VSS

* pads
Xclamp_force FORCE VDDH VSS pad_clamp
Xclamp_sense SENSE VDDH VSS pad_clamp
Xrsense SENSE sense_bus VSS sense_resistor

* groups
Xg0 FORCE sense_bus BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7 SEL2_0 VDD VDDH VSS mux_slice
Xg1 FORCE sense_bus BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 SEL1_8 SEL1_9 SEL1_10 SEL1_11 SEL1_12 SEL1_13 SEL1_14 SEL1_15 SEL2_1 VDD VDDH VSS mux_slice
Xg2 FORCE sense_bus BLC0 BLC1 BLC2 BLC3 BLC4 BLC5 BLC6 BLC7 SEL1_16 SEL1_17 SEL1_18 SEL1_19 SEL1_20 SEL1_21 SEL1_22 SEL1_23 SEL2_2 VDD VDDH VSS mux_slice
Xg3 FORCE sense_bus BLC8 BLC9 BLC10 BLC11 BLC12 BLC13 BLC14 BLC15 SEL1_24 SEL1_25 SEL1_26 SEL1_27 SEL1_28 SEL1_29 SEL1_30 SEL1_31 SEL2_3 VDD VDDH VSS mux_slice

* pad routing estimates
Cforce FORCE VSS 40f
Csense_bus sense_bus VSS 30f
.ends bl_mux
