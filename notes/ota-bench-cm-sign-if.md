# ota1_loop / ota2_loop: every run voided under the sign-off tool

Seen: `signoff sim ... ota2_loop --corner slow_cold --samples 40` gave no figure in any run:
"vector {ac15}.tcm_re10k is not available or has zero length", although the measure itself
had printed tcm_re10k = 30.19 in the same log.

Cause: the CM loop's DC sign was taken with `if {$pcm}.tcm_re10k < 0`. ngspice's `if` does not
expand the plot name inside the braces as `let` does, so the condition read a vector that does
not exist; the tool counts that warning as a failed run.

Fix: `let tre10k = {$pcm}.tcm_re10k` first, then `if tre10k < 0` (both loop benches). The 40
samples then ran: latch margin 42.5 % least (ota2), 44.0 % (ota1) at slow_cold.
