cd /work/main/build/dev/spec/loop/ss_cold && stdbuf -oL ngspice -b /work/main/build/dev/spec/loop/ss_cold/run.sp
