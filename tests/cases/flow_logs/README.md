# ORFS log excerpts

These files are cut down from the logs of one run of flow/run_flow.sh on scpa_ctrl (sky130hd, corners slow and fast). Only the keys and lines that flow/metrics.py reads are kept, and the folder path in the log is shortened.
