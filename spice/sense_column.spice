* Sense column

.subckt sense_column BL RBL SL RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 RWL16 LINK0 LINK1 LINK2 LINK3 LINK4 LINK5 LINK6 LINK7 LINK8 LINK9 LINK10 LINK11
+ LINK12 LINK13 LINK14 LINK15 LINK16 PCG LOAD EN PROG FAST VSEL SAEN VREF TRIP Q VDDR VPP VDDC VSS

* data column 0
xbits BL SL RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 LINK0 LINK1 LINK2 LINK3 LINK4 LINK5 LINK6 LINK7 LINK8 LINK9 LINK10 LINK11 LINK12 LINK13
+ LINK14 LINK15 LINK16 PCG LOAD EN PROG SAEN VREF Q VDDR VPP VDDC VSS bit_column

* shared reference and sense timing
xvref EN FAST VSEL VREF VDDR VSS vref_divider
xreplica PCG LOAD EN TRIP VDDR VPP VSS RBL replica_bl
.ends sense_column
