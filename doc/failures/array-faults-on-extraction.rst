Array faults on the extracted array
===================================

The planted fault cascode_width_slip first patched spice/cs_array.spice alone. Once the cs_array cell got its layout key in signoff/soard.toml, every DAC bench simulated the extraction of the unpatched GDS, so the patched schematic changed nothing that was simulated: zout stayed at 43.3, 62.8 and 18.9 MOhm, and a schematic that no longer matched the layout would have failed extraction, which is a crash and not a catch.

The fault now patches layout/cs_array.py and spice/cs_array.spice together, with `build = "make layout"`, so LVS still matches and the extraction carries the narrow cascode. The faults check of `signoff run signoff/soard.toml` in CI then caught it. In an earlier run of the zout bench on a patched copy of the project (extracted array), zout fell to 2.73, 2.63 and 2.82 MOhm at tt, ss_1v62_m40 and ff_1v98_105, against the 8.5 MOhm limit. Every later fault in the array is written the same way.
