# Automatic range cases of the logic bench failed on right logic

## What failed
The first version of the logic bench's automatic range cases gave about 200 failures on the RTL, whose rule was right. Frames converted a code other than the one the case had set.

## Cause
The cases set each input at the centre of its code in the range that the frame was meant to convert in. The centre of a wide code is an edge of a narrow code, and the other way round, since the narrow LSB is a quarter of the wide one. Where a frame converted in the other range, which the cases do on purpose around every range change, the bench's ideal quantiser put such an input on a code edge, and the code and the next range then depended on rounding.

## Fix
Every input of the automatic cases sits 0.3 LSB into its code (`code_input` in the bench), which lies off the code edges of both ranges. The bench then passed on the RTL and the gate netlist, and the planted fault `attack_window_wide` still failed it (logic flow note, Logic bench).
