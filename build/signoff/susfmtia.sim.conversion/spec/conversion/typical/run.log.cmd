cd /work/main/build/signoff/susfmtia.sim.conversion/spec/conversion/typical && stdbuf -oL ngspice -b /work/main/build/signoff/susfmtia.sim.conversion/spec/conversion/typical/run.sp
