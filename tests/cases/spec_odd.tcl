# slot_time has no value, so the words do not pair up
rail               3.3
input_range        {0.5 2.8}
leakage_limit      10e-12
temperature        27
hot_leakage_limit  {100e-12 85}
wake_time          50e-6
clamp_current      {0.5 100e-9}
supply_current     {3e-6 20e-9}
mux_ways           8
load_capacitance   4e-12
settling_accuracy  {0.5 12}
slot_time
