# Transmission gate

This text stood at the head of `cells/tg.spice`; the cell now opens with its title only.

```
tg: LVT transmission gate, the switch of every switched-capacitor plate in docsdm.
Ports: A B EN ENB VDD VSS. EN high closes the switch.
Sized so that a 1 pF sampling capacitor settles to 0.01 % (9.2 tau) in under
40 ns at ss_cold, 1.62 V, over 0.65-1.15 V: worst on-resistance at 0.9 V with
both halves on is about 400 ohm, tau = 0.4 ns with 1 pF.
```
