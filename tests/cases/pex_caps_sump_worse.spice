* mdac_caps parasitics, SUMP with the most to other nets
.subckt mdac_caps SUMP SUMN CFP CFN CS0P CS1P CS2P CS0N CS1N CS2N VSS
X1 SUMP CFP cap_cmim l=16.28u w=16.28u
X2 SUMN CFN cap_cmim l=16.28u w=16.28u
C1 SUMP VSS 1.0e-15
C2 SUMP SUMN 0.5e-15
C3 SUMP CFN 0.05e-15
C4 SUMP CFP 1.5e-15
C5 VSS SUMP 0.25e-15
C6 SUMN VSS 0.8e-15
C7 CS2P SUMN 0.1e-15
C8 CFP CFN 2.0e-15
C9 CS0P CS0P 3.0e-15
.ends
