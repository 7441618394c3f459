# Schematic typing scripts

These scripts typed out the schematics of ptat_bias, ea_input, ea_gain, sign_det, lvl_up and lvl_down from
the device lists (sizes and the reason for each) held in them, one device a row with a net label on every
pin. Run from the project root, they write the same files as are committed in design/:

    python3 tools/schgen/error_amp_cells.py                 # ea_input, ea_gain, sign_det
    python3 tools/schgen/level_shifters_sch.py              # lvl_up, lvl_down
    python3 tools/schgen/ptat_bias_sch.py tools/schgen/ptat_bias_cells.py design/ptat_bias.sch

SCH_DIR sets another output folder for the first two. bg_core, out_stage and cal_switch were written
directly as schematics. A change to a typed-out cell goes into its script, and the schematic is typed out
again.
