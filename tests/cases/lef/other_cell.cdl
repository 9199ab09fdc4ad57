* Schematic of another cell only

.SUBCKT CML_OTHER A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
.ENDS
