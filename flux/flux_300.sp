flux bench: Poisson photons at 300 Mphotons/s
.include frontend.sp

* fire the photons from 1250 ns for 1 us, after more than 1 us at rest so that REF has settled
* The train is written by flux/run_flux.py from its fixed seed.
.include ../build/flux/photons_300.sp
.end
