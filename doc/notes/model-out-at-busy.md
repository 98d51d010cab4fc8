# Model OUT at the BUSY rise

## 1. Design

The real-number model holds OUT at AVSS for a capture that starts with a supply
or the bias current outside its range. It judged the conditions at each BUSY
rise, and the output level was recomputed whenever BUSY or the judgement
changed.

## 2. Failure

The sequencer bench (seq_bench, Icarus) reported two failures at 650 ns, the
start of its second capture: OUT moved to 0 V and back to 0.895 V outside a
read. At the BUSY rise the output level was recomputed before the new
judgement was stored, with the one of the capture before, which at power-up
had never been made. The glitch takes no time, but a chip testbench that
samples OUT on BUSY would see it.

## 3. Fix

The judgement is made once at each BUSY rise and held until the next, starting
as good, and the output level no longer depends on BUSY itself. The sequencer
bench reports 0 failures and the model's self-check still passes.
