capacitor arrays of both DAC sides, each bit's capacitance to its top plate

* ARRAYS
* Both arrays sit in one deck, so that in a mismatch sample they draw in
* sequence from the sample's seed as they do in the converter.
xcp top_p bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd 0 cdac
xcn top_n bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd 0 cdac

* SOURCES
* Each top plate is driven and each bottom plate held, so a bottom source
* carries exactly the current of its own bit.
vtp top_p 0 dc {vcm} ac 1
vtn top_n 0 dc {vcm} ac 1
vbp9 bp9 0 {vcm}
vbp8 bp8 0 {vcm}
vbp7 bp7 0 {vcm}
vbp6 bp6 0 {vcm}
vbp5 bp5 0 {vcm}
vbp4 bp4 0 {vcm}
vbp3 bp3 0 {vcm}
vbp2 bp2 0 {vcm}
vbp1 bp1 0 {vcm}
vbp0 bp0 0 {vcm}
vbpd bpd 0 {vcm}
vbn9 bn9 0 {vcm}
vbn8 bn8 0 {vcm}
vbn7 bn7 0 {vcm}
vbn6 bn6 0 {vcm}
vbn5 bn5 0 {vcm}
vbn4 bn4 0 {vcm}
vbn3 bn3 0 {vcm}
vbn2 bn2 0 {vcm}
vbn1 bn1 0 {vcm}
vbn0 bn0 0 {vcm}
vbnd bnd 0 {vcm}

.control
ac lin 1 1k 1k
let w = 2*pi*1e3
foreach side p n
  foreach bit 9 8 7 6 5 4 3 2 1 0 d
    let c = imag(i(vb{$side}{$bit}))/w
    echo "c_{$side}{$bit} = $&c"
  end
  let c = -imag(i(vt{$side}))/w
  echo "c_{$side}top = $&c"
end
rusage time
.endc
.end
