# gm/ID tables

`python3 gmid/build.py` runs one ngspice DC sweep per corner (tt 27 C, ss 85 C, ss -40 C, ff -40 C)
of sg13_lv_nmos and sg13_lv_pmos, W = 10 um, L = 0.13, 0.2, 0.3, 0.5, 1.0 um, |VDS| = 0.6 V, VSB = 0,
|VGS| from 25 mV to 1.2 V in 25 mV steps, with the kit's models from `$PDK_ROOT` (default /opt/pdk).
It writes `tables/{nmos,pmos}_{tt,ss_hot,ss_cold,ff}.csv`: L, |VGS|, ID/W (uA/um), gm/ID (1/V), gm/gds
and fT = gm / (2 pi (cgg + cgsol + cgdol)) in GHz, read from the kit's PSP instance (overlaps included).
The tables are generated: do not edit them, rerun the script. It needs numpy and ngspice only.
Block files quote the table rows they were sized from (e.g. cells/lnta.spice).
