cd /work/main/build/dev_sat/spec/sat/ss_cold && stdbuf -oL ngspice -b /work/main/build/dev_sat/spec/sat/ss_cold/run.sp
