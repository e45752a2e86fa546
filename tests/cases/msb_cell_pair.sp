* two msb_cell side by side, as placed by layout/pair.py: every track shared, d apart
.subckt msb_cell_pair AVDD DVDD VSS CK CKB D0 D1 VBP VBC VLOW VOFF OUTP OUTN
xcell0 AVDD DVDD VSS CK CKB D0 VBP VBC VLOW VOFF OUTP OUTN msb_cell
xcell1 AVDD DVDD VSS CK CKB D1 VBP VBC VLOW VOFF OUTP OUTN msb_cell
.ends msb_cell_pair
