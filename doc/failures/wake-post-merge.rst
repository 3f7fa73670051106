Wake-up bench failed after the power bench's merge
==================================================

``make datasheet`` on commit b1c9a0c ended with every wake-up run failing its post: "wake.txt has no v(dec_d0) column". The datasheet then listed the wake-up time and its plot as missing.

Cause: soard/benchpost.py served the power and wake benches through one ``else`` branch that added nothing but the run counts. The power work, built on its own branch, added the cell decoder's levels to that branch for the power bench. When it was merged, the wake bench got the decoder check as well, although its deck has no decoder. CI never runs the wake bench, so CI stayed green.

Fix: the power bench has its own branch and the wake bench adds its counts only. A pytest case runs the wake post on a run without decoder columns. The wake-up runs of ``make datasheet`` gave 8.86, 8.37 and 9.55 µs again at tt, ss_1v62_m40 and ff_1v98_105, as before the merge.
