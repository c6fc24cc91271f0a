cd /work/main/build/dev_mc/spec/loop/ff_hot_sample_8 && stdbuf -oL ngspice -b /work/main/build/dev_mc/spec/loop/ff_hot_sample_8/run.sp
