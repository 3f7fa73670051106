Fast and hot at low supply
==========================

The crossing ff, 1.62 V and 105 C with res and cap high was first left out of the crossing runs, and a review of the changed plan asked for it. ``make crossings`` and one coarse ramp there (extracted array) then showed two misses. With every CS node forced to 0.95 V the smallest cascode VSD is 0.161 V, under the 0.2 V of the headroom budget, which is stated at -40 C. The ramp's INL is 0.871 LSB, inside the 1.5 LSB limit but over the 0.5 LSB that the plan allows for systematic error.

The lvt switches have their lowest threshold there, the output reaches 0.59 V with the resistors high, and zout at 0.5 V falls to 15.8 MΩ. With VBP held by an ideal capacitor the ramp gave 0.615 LSB, so most of the error is the static output-conductance bow and the rest is VBP disturbed by the switching. In the same runs the highest CS node with every cell on is 0.678 V, so the cascodes keep about 0.27 V more VSD in operation than the forced case shows.

No fix has been made. Both cases stand in the pending list (crossing-ff-hot-cascode and crossing-ff-hot-ramp), with their figures in Crossing runs.
