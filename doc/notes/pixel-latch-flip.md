# Latch cleared without eval

In the 30-sample trip_match run the trips of pixel and replica split into two groups 140 mV apart. In the bad
samples the latch cleared at the wake, before eval. The second stage's output, at the bottom of the clear
stack, rose at the wake and pulled the stack's middle node 0.2 V below ground, so the eval device conducted
with its gate low. The stage output now gates the top device of the stack and eval the bottom one. A finer
time step also hid the flip, so the bench result alone did not show whether it was physical.

The gate-input comparator that replaced that stage (note "Charge taken from pd by the check") keeps
this order. The hv stage's output out1 gates xabove at the top of the clear stack, eval gates xeval at the
bottom, and the latch-clearing xclrall on clr sits beside xabove.
