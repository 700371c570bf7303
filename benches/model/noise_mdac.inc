* MDAC OTA in its amplify network, for the output noise of a residue
* On switches are wires here, because the kit gives a fully-on g5v0d10v5 nfet
* negative thermal noise; their own noise is part of the kT/C term.

* OTA amplifying: Cf across it, Cs to the reference (VCM for d = 0)
xota inp inn outp outn outp outn cmo cmo 0 {vdd} vcm tapl ibm vdda 0 ota
xcfp inn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcfn inp outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp inn vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn inp vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
cwp outp 0 30f
cwn outn 0 30f

* load: the SHA sampling the residue on its 0.5 pF
xlp outp vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xln outn vcm sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* DC paths that set the sense node and the input CM, open above 1 kHz
rdcp xota.sx outp 1e9
rdcn xota.sx outn 1e9
vshp shp outn 0
vshn shn outp 0
lbp shp rbp 1e9
lbn shn rbn 1e9
rbp rbp inp 1
rbn rbn inn 1

* reference source of the noise analysis, left unconnected
vnoref noref 0 dc 0 ac 1
rnoref noref 0 1

.control
set num_threads=1
noise v(outp,outn) vnoref dec 20 1e3 1e10
setplot noise2
echo "amplify_noise_v2 = $&onoise_total"
.endc
