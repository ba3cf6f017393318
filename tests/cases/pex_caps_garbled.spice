* mdac_caps parasitics with a value cut short
.subckt mdac_caps SUMP SUMN CFP CFN CS0P CS1P CS2P CS0N CS1N CS2N VSS
C1 SUMP VSS 1.0e-15
C2 SUMP SUMN 0.5e-1x
.ends
