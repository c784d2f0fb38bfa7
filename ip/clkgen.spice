* ------------------------------------------------------------------------------------------
* clkgen.spice - clock phases, DAC drives and chop drive from plain gates
* ------------------------------------------------------------------------------------------
.subckt clkgen CLK Y RST CHOP P1 P1B P1D P1DB P2 P2B P2D P2DB P1DY P1DYB P1DN P1DNB
+ P2DY P2DYB P2DN P2DNB CS CSB CX CXB ICS ICX VDD VSS

* ---- Branch 1: P1 while CLK is high and P2D is off ----
* Each branch waits for the other's delayed phase: non-overlap = DA + three gates.
XMA1P  X1    CLK   VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; NAND(CLK, P2DB): parallel PMOS
XMA2P  X1    P2DB  VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMA1N  X1    CLK   NA1 VSS sg13_lv_nmos w=0.6u  l=0.13u ; series pair twice as wide
XMA2N  NA1   P2DB  VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XM11P  P1    X1    VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ; phase driver
XM11N  P1    X1    VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XM12P  P1B   P1    VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ; phase driver
XM12N  P1B   P1    VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
* Delay DA1: two L = 2.5u stages after P1B. No node is kicked more than 0.25 V past a rail
* (notes/clkgen-plain-gates.md): SA11's drain sees a gate three times its own.
XM1A1P SA11  P1B   VDD VDD sg13_lv_pmos w=0.3u  l=2.5u  ; minimum width: least charge
XM1A1N SA11  P1B   VSS VSS sg13_lv_nmos w=0.15u l=2.5u
XM1A2P SA12  SA11  VDD VDD sg13_lv_pmos w=0.9u  l=2.5u  ; 3x wide: its gate slows SA11, and damps its kick
XM1A2N SA12  SA11  VSS VSS sg13_lv_nmos w=0.45u l=2.5u
XM13P  P1D   SA12  VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ; phase driver, restores the slow edge
XM13N  P1D   SA12  VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XM14P  P1DB  P1D   VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ; phase driver (comparator strobe)
XM14N  P1DB  P1D   VSS VSS sg13_lv_nmos w=0.6u  l=0.13u

* ---- Branch 2: P2 while CLK is low and P1D is off ----
XMB1P  NB1   CLK   VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ; NOR(CLK, P1D): series PMOS twice as wide
XMB2P  X2    P1D   NB1 VDD sg13_lv_pmos w=1.2u  l=0.13u
XMB1N  X2    CLK   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ; parallel NMOS
XMB2N  X2    P1D   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XM21P  P2B   X2    VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ; phase driver
XM21N  P2B   X2    VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XM22P  P2    P2B   VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ; phase driver
XM22N  P2    P2B   VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
* Delay DA2: as DA1, after P2B
XM2A1P SA21  P2B   VDD VDD sg13_lv_pmos w=0.3u  l=2.5u
XM2A1N SA21  P2B   VSS VSS sg13_lv_nmos w=0.15u l=2.5u
XM2A2P SA22  SA21  VDD VDD sg13_lv_pmos w=0.9u  l=2.5u
XM2A2N SA22  SA21  VSS VSS sg13_lv_nmos w=0.45u l=2.5u
XM23P  P2D   SA22  VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ; phase driver, restores the slow edge
XM23N  P2D   SA22  VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XM24P  P2DB  P2D   VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ; phase driver
XM24N  P2DB  P2D   VSS VSS sg13_lv_nmos w=0.6u  l=0.13u

* ---- y-gated DAC drives (20 fF each) ----
* PxDYB = NAND(PxD, Y): each gate has its own Y device at the foot; a foot shared by the
* P1D and P2D gates tied both stacks to one node (notes/sim-timestep-whole-loop.md, fifth pass)
XMG1P  P1DYB P1D   VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; NAND: parallel PMOS
XMG2P  P1DYB Y     VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMG1N  P1DYB P1D   NG1 VSS sg13_lv_nmos w=0.6u  l=0.13u ; series pair twice as wide
XMG0N  NG1   Y     VSS VSS sg13_lv_nmos w=0.6u  l=0.13u ; Y at the foot: PxD is the late input
XMG3P  P2DYB P2D   VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMG4P  P2DYB Y     VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMG3N  P2DYB P2D   NG2 VSS sg13_lv_nmos w=0.6u  l=0.13u
XMG7N  NG2   Y     VSS VSS sg13_lv_nmos w=0.6u  l=0.13u
XMG5P  P1DY  P1DYB VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; 0.4 ns edge into 20 fF
XMG5N  P1DY  P1DYB VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XMG6P  P2DY  P2DYB VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMG6N  P2DY  P2DYB VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
* PxDN = NOR(PxDB, Y): each gate has its own Y device at the head; no inverted Y is needed
XMH0P  NH1   Y     VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ; Y at the head: PxDB is the late input
XMH1P  P1DN  P1DB  NH1 VDD sg13_lv_pmos w=1.2u  l=0.13u ; series PMOS twice as wide
XMH1N  P1DN  P1DB  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ; parallel NMOS
XMH2N  P1DN  Y     VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XMH7P  NH2   Y     VDD VDD sg13_lv_pmos w=1.2u  l=0.13u
XMH3P  P2DN  P2DB  NH2 VDD sg13_lv_pmos w=1.2u  l=0.13u
XMH3N  P2DN  P2DB  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XMH4N  P2DN  Y     VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XMH5P  P1DNB P1DN  VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; 0.4 ns edge into 20 fF
XMH5N  P1DNB P1DN  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XMH6P  P2DNB P2DN  VDD VDD sg13_lv_pmos w=0.6u  l=0.13u
XMH6N  P2DNB P2DN  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u

* ---- Chop drive: divide-by-two, master on P2D, slave on P1 (S = 1: crossed) ----
* M = NAND(CHOP, CS) is taken while P2D is on; P2D falls 2 ns or more after CLK rises, after
* CHOP has settled. S = NOR(M, RST) = CHOP & !RST & !S is taken in P1, so S changes only
* after P2D has fallen. Both latches are static (weak keepers): each holds for 500 ns.
XMC1P  G1    CHOP  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ; NAND(CHOP, CS): 490 ns to settle, minimum
XMC2P  G1    CS    VDD VDD sg13_lv_pmos w=0.3u  l=0.13u
XMC1N  G1    CHOP  NC1 VSS sg13_lv_nmos w=0.3u  l=0.13u
XMC2N  NC1   CS    VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XMT1N  M     P2D   G1  VSS sg13_lv_nmos w=0.3u  l=0.13u ; master gate: minimum transmission gate
XMT1P  M     P2DB  G1  VDD sg13_lv_pmos w=0.3u  l=0.13u
XMM1P  MB    M     VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ; storage inverter, drives the keeper only
XMM1N  MB    M     VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMK1P  M     MB    VDD VDD sg13_lv_pmos w=0.15u l=1u    ; keeper: weak, so the gate overrides it
XMK1N  M     MB    VSS VSS sg13_lv_nmos w=0.15u l=1u
XMC3P  NC3   M     VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; NOR(M, RST): series PMOS twice as wide
XMC4P  G2    RST   NC3 VDD sg13_lv_pmos w=0.6u  l=0.13u
XMC3N  G2    M     VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XMC4N  G2    RST   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XMT2N  S     P1    G2  VSS sg13_lv_nmos w=0.3u  l=0.13u ; slave gate: minimum transmission gate
XMT2P  S     P1B   G2  VDD sg13_lv_pmos w=0.3u  l=0.13u
XMK2P  S     CS    VDD VDD sg13_lv_pmos w=0.15u l=1u    ; keeper: weak
XMK2N  S     CS    VSS VSS sg13_lv_nmos w=0.15u l=1u
* Break fast, make slow: the first drive of a state to move when it turns off has a strong
* device; the first to move when it turns on (CS rising, CXB falling) a weak long one, whose
* ramp to the conducting level gives the gap; CSB and CX follow. Loads 25 fF (CS, CX), 20 fF.
XMS1P  CS    S     VDD VDD sg13_lv_pmos w=0.15u l=2u    ; slave's inverter is CS: slow rise (make)
XMS1N  CS    S     VSS VSS sg13_lv_nmos w=0.6u  l=0.13u ; fast fall (straight breaks)
XMS2P  CSB   CS    VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; CSB follows CS
XMS2N  CSB   CS    VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XMX1P  CXB   S     VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; fast rise (crossed breaks)
XMX1N  CXB   S     VSS VSS sg13_lv_nmos w=0.15u l=8u    ; slow fall (crossed makes): NMOS, 4x as long
XMX2P  CX    CXB   VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; CX follows CXB
XMX2N  CX    CXB   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
* Input chopper pair: cross-coupled NORs, ICS = NOR(S, ICX), ICX = NOR(SB, ICS), from the state
* S and its plain complement SB. They never overlap and swap within a gate delay of S, where
* the output chopper breaks; it makes 2 ns or more later. A longer float of ota1's inputs
* picks up charge from ota1's moving internal nodes (notes/chop-swap-settling.md).
* Load: two 0.4u gates and wire, 5 fF.
XMN0P  SB    S     VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ; S's complement, both edges fast
XMN0N  SB    S     VSS VSS sg13_lv_nmos w=0.15u l=0.13u ;  (CS and CXB are slow on one edge)
XMN1P  NN1   S     VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; NOR(S, ICX): series PMOS twice as wide
XMN2P  ICS   ICX   NN1 VDD sg13_lv_pmos w=0.6u  l=0.13u
XMN1N  ICS   S     VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ; parallel NMOS
XMN2N  ICS   ICX   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XMN3P  NN3   SB    VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ; NOR(SB, ICS): as NOR(S, ICX)
XMN4P  ICX   ICS   NN3 VDD sg13_lv_pmos w=0.6u  l=0.13u
XMN3N  ICX   SB    VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
XMN4N  ICX   ICS   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u
.ends clkgen
