Overshoot, attempt 1: a larger Rf
=================================

Change: Rf of the current amplifier raised from 34 to 40 kohm, so that n1
swings further on the release and Mf2 turns off sooner.

Run: load_step bench at every corner, schematic core, before the DC servo.

Result: 60.2 mV at ss 1.70 V 85 C fell to 59.5 mV. With the servo in place
the release overshoot grew to 61 to 64 mV, because the servo leaves vout
about 7 mV low at 10 mA and the overshoot is read from there. Kept, unmet.

Replaced by: the release path of LDO150 architecture, section 3.1, a
common-source stage coupled from cf_top with gain ahead of a degenerated
pull-up (design notes, section 39). The overshoot row is met at every
corner, 58.1 mV at worst at ss 1.70 V 85 C (signoff run
signoff/ldo.toml on commit 0615c2e, extracted core), and the row no longer
stands out of reach.
