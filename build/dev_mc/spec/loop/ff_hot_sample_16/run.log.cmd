cd /work/main/build/dev_mc/spec/loop/ff_hot_sample_16 && stdbuf -oL ngspice -b /work/main/build/dev_mc/spec/loop/ff_hot_sample_16/run.sp
