Kept ramp record missed in a planted fault's copy
=================================================

The ramp bench kept its read points in build/ramp_records under a hash of the deck, the corner's header and netlist, the decoder library and the ngspice version, so that the agree bench of that time read the same run at tt. In the ``.ci/run`` of commit bddcd80 the planted fault model_drops_conductance, which changes only soard/model.py, still reran the whole tt ramp (754 CPU-s of ngspice time). That took CI to 111 % of its CPU budget at the developer machine's speed.

Cause: signoff plants a fault in a copy of the project and its build under another folder. The deck body holds the project's absolute path (the d_cosim library's path), so the copy hashed to another key and did not find the record it had copied.

Fix: the key writes the project's root as $ROOT before hashing (soard/dacramp.py), and a pytest case checks that a copy of the project gets the same key. In the ``.ci/run`` of commit b6670e5 the fault read the kept record (ramp_kept = 1), and CI took 97 % of the budget.

The kept record was later removed, because benches must share no results and a record keyed without the measuring code could pass on stale figures. The ramp bench now runs the model's block deck itself, and the fault's copy simulates its own tt ramp.
