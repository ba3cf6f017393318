* mdac_caps parasitics, SUMN with the most to other nets
.subckt mdac_caps SUMP SUMN CFP CFN CS0P CS1P CS2P CS0N CS1N CS2N VSS
C1 SUMP VSS 0.8e-15
C2 SUMP SUMN 0.5e-15
C3 SUMN CFP 0.05e-15
C4 SUMN CFN 1.5e-15
C5 VSS SUMN 1.25e-15
C6 SUMP CS2N 0.1e-15
.ends
