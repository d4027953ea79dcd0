# Second integrator

This text stood at the head of `cells/int2.spice`; the cell now opens with its title only.

```
int2: the second integrator, ota2 around int2_sc. A level above the leaf cells,
included by decks. y2[n+1] = y2[n] + (5/7)*y1[n] - (2/7)*v[n].
```
