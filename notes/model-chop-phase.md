# Loop model: the chopped mode started straight, the circuit crossed

Seen: the model's chopped mode (model/mindal_model.sv, stage 4a) integrated the first P2 after
the RST release with chop1 straight (c = +1, -1, ...), while the circuit is crossed in that
P2: in the chopped whole loop (bench/chop64.sp, sample 27, transistors) CS is low in the middle
of the first P2 after the release at slow_cold and at ff, 1.32 V, -40 C (first_crossed = 1,
make chop64), and bench/clkgen.sp reads the same order.

Cause: the model toggled its chop state at the end of each P2, after int1's update, starting
from straight. clkgen's divide-by-two takes its master M = NAND(CHOP, CS) in P2 and its slave
S = NOR(M, RST) in P1: in the first P1 after RST falls, with CHOP high, S goes high (crossed),
and the P2 that follows is integrated crossed.

Fix: the model sets its chop state at the end of each P1 as the slave does, crossed = CHOP &
!RST & !crossed, with RST of that P1 and CHOP of the P2 before it, and int1 integrates at the
end of P2 with the state of that P2; so c = -1, +1, ... from the release, and one more toggle
after CHOP falls, as in the circuit. CHOP = 0 keeps c = +1 in every cycle: the straight mode is
unchanged bit for bit (tb_tone at tt's parameters, 8192 decisions of the -6 dBFS tone and 256
at half-scale DC, old and new model, model), and the model bench gives 64.612 dB SNDR and
72.37 dB dynamic range at tt as before (`signoff sim signoff/mindal.toml model --corner tt`);
calbench 0 failures.

Guard: tests/test_modelparams.py runs the model with 40 mV of ota1's offset, CAL and CHOP high,
and compares its 64 decisions with the ideal equations with c = -1 in the first P2 after the
release; the old model matches the other phase instead and fails it.
