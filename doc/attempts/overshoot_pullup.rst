Overshoot, attempt 2: a class-AB pull-up from n1
================================================

Change: a PMOS path whose gate was coupled from n1, biased near cut-off at
rest and mirrored onto the pass gate, to pull the gate up on a release
faster than the fixed 40 uA of cascoded sources. Two versions were run, one
coupled through a capacitor and one through a level shift.

Run: load_step and stability benches at tt, ss 85 C and ff -40 C,
schematic core.

Result: both versions made the step and the release worse, because the
coupled device loaded n1 and added a pole in the Cf loop (design notes,
sections 10 and 17 to 25). Removed.

Replaced by: the release path of LDO150 architecture, section 3.1, a
common-source stage coupled from cf_top with gain ahead of a degenerated
pull-up (design notes, section 39). The overshoot row is met at every
corner, 58.1 mV at worst at ss 1.70 V 85 C (signoff run
signoff/ldo.toml on commit 0615c2e, extracted core), and the row no longer
stands out of reach.
