# Ideal-conveyor reference

The reference filter has an ideal conveyor in place of each of the four CCIIs, so we can see how far the
transistors move the response. It is a design aid and is never part of the IP.

`ccii_ideal` has the pins of `ccii`, in the same order. A voltage-controlled source makes V(X) follow V(Y),
and a current-controlled source copies the X current into Z with a gain of 2.25. IBP and IBX are left
open, so in the reference filter the bias mirror's outputs carry no current.

`biquad_ideal` and `wispbq_ideal` are made by `make reference` from the IP's netlists of the biquad and the
filter, into build/reference/, with only the cell names changed. The passives, the damper, the capacitor bank
with its switches, the bias mirror and the VCM decoupling are therefore those of the IP. The cells take
names of their own because signoff drops a deck's copies of the cells listed in its configuration.

The bench `ideal.sp` runs, in one deck, the filter with transistors and the filter with ideal conveyors,
both in range A and range B, with the source, load and VCM impedance (10 Ohm) of the ac bench. It prints
the centre frequencies of both, and fc_a_error_pct and fc_b_error_pct, the transistor filter's fc against
the ideal one's. It runs through signoff with the crossings configuration:

```
make ideal CORNER=ss_cold
```

`make crossings` runs it at ss_cold and at every crossing.
