"""ifpac_12t characterisation: extraction (extract), ngspice benches (bench), Liberty writer (liberty),
reports (reports), shared settings (common).  Entry point: flow/characterize.py."""
