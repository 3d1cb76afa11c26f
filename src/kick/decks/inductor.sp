* spiral inductance: models/inductor3.lib between LA and LB at a low frequency
.include @inductor@
XL la 0 lb 0 inductor3 w=@width_m@ s=@spacing_m@ d=@inner_diameter_m@ nr_r=@turns@ m=1
I1 lb la dc 0 ac 1

.control
ac lin 1 @freq_hz@ @freq_hz@
let l_diff = imag(v(la) - v(lb)) / (2 * pi * @freq_hz@)
print l_diff
.endc
.end
