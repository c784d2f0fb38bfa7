model_deck: a deck whose listed cell has its own copy
.include model_deck_inc.spice
XOTA1 a b c d ota1
IID 0 xota1.xcore.da dc 0
.save v(xota1.xcore.da) v(xota1.ctrl)
.subckt extra a b
R1 a b 1k
.ends extra
.end
