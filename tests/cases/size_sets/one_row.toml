# Every array of multa_ota and multa_bias in one row, M3 at 36 units, with
# the default sizes written out. A field left out of a set keeps its default
# size. W and L are in um.

[ota]
pair          = { model = "sg13_hv_nmos", w = 10, l = 2 }
pair_units    = 4
load          = { model = "sg13_hv_pmos", w = 10, l = 2 }
load_units    = 2
load_rows     = 1
driver        = { model = "sg13_hv_pmos", w = 10, l = 1 }
driver_units  = 36
sink          = { model = "sg13_hv_nmos", w = 10, l = 1 }
bias_units    = 5
tail_units    = 10
sink_units    = 40
bias_rows     = 1
miller        = { w = 10, l = 10 }
miller_units  = 10
nulling       = { w = 1, l = 15.5 }
nulling_units = 1

[bias]
core          = { model = "sg13_hv_nmos", w = 10, l = 1 }
core_units    = 10
core_rows     = 1
ratio         = 4
source        = { w = 1, l = 20.8 }
source_units  = 1
mirror        = { model = "sg13_hv_pmos", w = 10, l = 2 }
mirror_units  = 2
mirror_rows   = 1
sink          = { model = "sg13_hv_nmos", w = 10, l = 1 }
sink_units    = 3
sink_rows     = 1
charge        = { model = "sg13_hv_pmos", w = 0.3, l = 10 }
charge_stack  = 6
kick          = { model = "sg13_hv_nmos", w = 1, l = 1 }
sense_units   = 1
