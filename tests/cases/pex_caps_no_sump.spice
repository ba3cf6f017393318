* mdac_caps parasitics with nothing on SUMP
.subckt mdac_caps SUMP SUMN CFP CFN CS0P CS1P CS2P CS0N CS1N CS2N VSS
C1 SUMN VSS 1.0e-15
.ends
