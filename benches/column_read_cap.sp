* OBELS drawn column read line capacitance

* every pin but READ at 0 V, the column unpowered, so every junction is at zero bias
VZ Z 0 0
VREAD READ 0 0 ac 1
Xcol Z Z Z Z Z Z Z Z Z Z Z Z Z Z READ
+ Z Z Z Z Z Z Z Z Z Z Z Z Z Z Z Z
+ Z Z Z Z Z Z Z Z Z Z Z Z Z Z Z Z
+ Z Z Z Z Z Z Z Z Z Z Z Z Z Z Z Z
+ Z Z Z Z Z Z Z Z Z Z Z Z Z Z Z Z
+ column_array

.option reltol=1e-5 klu
.control
set num_threads=1
ac lin 1 1meg 1meg

* the current into READ over the frequency
let read_cap_pf = abs(imag(i(vread)))/(2*pi*1e6)*1e12
if read_cap_pf < 0.01
  echo "column_read_cap: the read line shows only $&read_cap_pf pF"
  quit 1
end
echo "read_cap_pf = $&read_cap_pf"
.endc
.end
