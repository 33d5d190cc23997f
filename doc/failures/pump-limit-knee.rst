Soft knee of the pump current limits
====================================

The first pump limited its down and up currents with a current-limiting device in series with each mirror output.
Such a limiter bends the current over a wide range below its limit, which takes the pump off its Ipass/10 ratio at
middle loads, where the loop needs it. Each limited unit is now a minimum circuit: one copy of the gain branch
carries the excess over the limit (4 uA down, 3 uA up) into a diode, and a second copy subtracts that excess, which
gives a sharp knee. The down current is 15 such units (60 uA) and the up current 16 (48 uA); by the unit limits the
knees lie near 0.6 mA (down) and 0.45 mA (up) of pass current; a schematic debug run of the pump at tt agreed, and
its deck was not kept. The gain branch's own ceiling is a cascode near 16 uA, well above the unit limits.
