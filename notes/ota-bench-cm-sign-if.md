# ota1_loop / ota2_loop: every run voided under the sign-off tool

Seen: `signoff sim ... ota2_loop --corner slow_cold --samples 40` gave no figure in any run:
"vector {ac15}.tcm_re10k is not available or has zero length", although the measure itself
had printed tcm_re10k = 30.19 in the same log.

Cause: the CM loop's DC sign was taken with `if {$pcm}.tcm_re10k < 0`. ngspice's `if` does not
expand the plot name inside the braces as `let` does, so the condition read a vector that does
not exist; the tool counts that warning as a failed run.

Fix: `let tre10k = {$pcm}.tcm_re10k` first, then `if tre10k < 0` (both loop benches). The 40
samples then ran: latch margin 42.5 % least (ota2), 44.0 % (ota1) at slow_cold.

Met again: the first ota1_loop with chop1 took the crossed run's figures with
`if {$pdx}.lfx lt 0` and `if {$pdx}.fcx gt 0`, and the run gave no figure ("vector
{ac18}.lfx is not available"). The same fix: `let lfx = {$pdx}.lfx` first.
