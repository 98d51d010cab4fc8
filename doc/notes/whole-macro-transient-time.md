# Whole-macro transient at the benches' tolerance

## 1. Measurement

One whole-macro transient of 8.7 us at tt, with the extracted array, took
82.5 s of user CPU time on one thread at the default relative tolerance of
1e-3. This was the quiet run of the capture bench, timed by `/usr/bin/time`
with the machine otherwise idle.

A relative tolerance of 1e-4 took 33 % longer in a 3.4 us run of the same deck,
so about 110 s is expected for the whole 8.7 us run at that tolerance. That
run itself was not timed on an idle machine. It took 278 s of user time while
eight other runs shared the 8 cores, which is the load that a sign-off run puts
on the machine.

## 2. Choice

The benches use the tighter tolerance because it removes errors of a few
millivolts at OUT (design note "Whole-macro transient time"). Each capture
bench runs five transients in series (tracking, chain, quiet, stepped and ring
runs), three of them of the whole macro, and the model in Icarus.
