* the deck's own copies: ota1 (listed, dropped) and ota1_core (kept)
.subckt ota1 a b c d
XCORE a b c d ota1_core
.ends ota1
.subckt ota1_core a b c d
R1 a b 1k
.ends ota1_core
