Planted fault's layout failed to build beside another
=====================================================

In run R5 the sign-off built both planted faults' layouts at once, and
``fault_cb_one_unit`` ended in an error, not a catch: ``make layout`` stopped
with ``FileNotFoundError: /tmp/bondpad_code_pre.py``. The kit's PCell library
writes each preprocessed PCell module to a fixed name in the temporary folder
and removes it after loading, so two layout scripts running together remove
each other's files. The same happened once when the fault test drew two
copies side by side.

Fix: ``layout/sarp_pair.py`` points Python's temporary folder at a folder of
its own for each run, which the library then uses, and removes it at exit.
Two layouts drawn at once then gave byte-identical GDS files, and
in run R6 both faults were caught by the settling row.
