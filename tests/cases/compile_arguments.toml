# Arguments of `mudbrick compile dac3 --kit sky130`, each read by tests/test_cli.py. A case with `says` must end
# with exit status 2, that one line on stderr and nothing written; a case without it must build both views.

# COUNTS
[[case]]
arguments = ["--elements", "0"]
says = "--elements 0 is under 1"

[[case]]
arguments = ["--elements", "-3"]
says = "--elements -3 is under 1"

[[case]]
arguments = ["--elements", "two"]
says = "--elements"

[[case]]
arguments = ["--elements", "1000"]
says = "--elements 1000 would drop"

# The latch strip's rows need less than the core's arrays, 19.5 um an element, so the output buses limit the count
# as for a core built alone
[[case]]
arguments = ["--elements", "140"]
says = "the core holds at most 139"

[[case]]
arguments = ["--elements", "139"]

[[case]]
arguments = ["--dummies", "-1"]
says = "--dummies -1 is under 1"

[[case]]
arguments = ["--dummies", "0"]
says = "--dummies 0 is under 1"

# Chains of 10 fold into 5 rows, so two dummy rows on each side still fit the latch-up distance and three do not
[[case]]
arguments = ["--dummies", "3"]
says = "past the kit's 14.915 um (LU.2, as sky130A.tech grows it)"

[[case]]
arguments = ["--dummies", "2"]

# Seven rows of units 4.14 um high reach 14.91 um from the tap contacts, within Magic's 14.915 um, and 4.145 um
# rows do not
[[case]]
arguments = ["--unit-l", "3.305"]
says = "which put units 14.93 um from its tap contacts, past the kit's 14.915 um (LU.2, as sky130A.tech grows it)"

[[case]]
arguments = ["--unit-l", "3.3"]

# The bias generator's pMOS mirror grows with the unit width until the right-hand side no longer fits over its pair
[[case]]
arguments = ["--unit-w", "16.575"]
says = "--unit-w 16.575 um makes the pMOS mirror 157.05 um wide"

[[case]]
arguments = ["--unit-w", "16.57"]

# GATE LENGTH
[[case]]
arguments = ["--unit-l", "0.01"]
says = "--unit-l 0.01 um is under the kit's least gate length, 0.15 um (poly.1a)"

[[case]]
arguments = ["--unit-l", "0.145"]
says = "--unit-l 0.145 um is under the kit's least gate length, 0.15 um (poly.1a)"

[[case]]
arguments = ["--unit-l", "0.15"]

[[case]]
arguments = ["--unit-l", "-2"]
says = "--unit-l -2 is not a positive size in um"

# GATE WIDTH
[[case]]
arguments = ["--unit-w", "0"]
says = "--unit-w 0 is not a positive size in um"

[[case]]
arguments = ["--unit-w", "nan"]
says = "--unit-w nan is not a positive size in um"

[[case]]
arguments = ["--unit-w", "0.3"]
says = "--unit-w 0.3 um is under the kit's least gate width, 0.42 um (difftap.2)"

[[case]]
arguments = ["--unit-w", "0.415"]
says = "--unit-w 0.415 um is under the kit's least gate width, 0.42 um (difftap.2)"

[[case]]
arguments = ["--unit-w", "0.42"]
says = "--unit-w 0.42 um is under 0.59 um, the least that holds an mcon (ct.1)"

[[case]]
arguments = ["--unit-w", "0.585"]
says = "--unit-w 0.585 um is under 0.59 um"

[[case]]
arguments = ["--unit-w", "0.59"]

# GRID
[[case]]
arguments = ["--unit-w", "4.0001"]
says = "--unit-w 4.0001 um is off the kit's 0.005 um grid"

[[case]]
arguments = ["--unit-w", "4.003", "--unit-l", "2.002"]
says = "--unit-w 4.003 um is off the kit's 0.005 um grid"

[[case]]
arguments = ["--unit-l", "2.002"]
says = "--unit-l 2.002 um is off the kit's 0.005 um grid"

[[case]]
arguments = ["--unit-w", "4.005"]

# KIT AND RING
[[case]]
arguments = ["--ring", "buried"]
says = "no ring kind 'buried'"

[[case]]
arguments = ["--kit", "nokit"]
says = "no kit named 'nokit'"
