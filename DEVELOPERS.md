# Developers' guide

The house rules of IFPAC live with the project's issues and steering notes; in short:
- every layout comes from the generator, never from a kit cell; only the processes under `$PDK_ROOT` are used;
- every rule value lives in `tech/` with its kit rule ID; algorithms hold no literal rule values;
- PCells are defaults / check / draw; the solver leaves its model (SMT-LIB2) and solution (JSON) behind, and
  geometry is drawn from the solution only;
- commit sources, small views and short reports; never GDS, extraction results, waveforms or routed data;
- never waive a rule or loosen a check to pass: fix the cause;
- `make test` is the gate; `.ci/run` calls it from a clean clone.
