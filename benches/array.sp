array bench: element ratios of the unit array

Xdut cpp0 cpp1 cpp2 cpp3 fpp0 fpp1 fpp2 fpp3 fpp4 fpp5 fpp6 csbp topp ciap cibp
+ cpn0 cpn1 cpn2 cpn3 fpn0 fpn1 fpn2 fpn3 fpn4 fpn5 fpn6 csbn topn cian cibn 0 dac_array

* driven plates
Vcpp0 cpp0_s 0 dc {vdd/2} ac 0
Rcpp0 cpp0_s cpp0 10
Vcpp1 cpp1_s 0 dc {vdd/2} ac 0
Rcpp1 cpp1_s cpp1 10
Vcpp2 cpp2_s 0 dc {vdd/2} ac 0
Rcpp2 cpp2_s cpp2 10
Vcpp3 cpp3_s 0 dc {vdd/2} ac 0
Rcpp3 cpp3_s cpp3 10
Vfpp0 fpp0_s 0 dc {vdd/2} ac 0
Rfpp0 fpp0_s fpp0 10
Vfpp1 fpp1_s 0 dc {vdd/2} ac 0
Rfpp1 fpp1_s fpp1 10
Vfpp2 fpp2_s 0 dc {vdd/2} ac 0
Rfpp2 fpp2_s fpp2 10
Vfpp3 fpp3_s 0 dc {vdd/2} ac 0
Rfpp3 fpp3_s fpp3 10
Vfpp4 fpp4_s 0 dc {vdd/2} ac 0
Rfpp4 fpp4_s fpp4 10
Vfpp5 fpp5_s 0 dc {vdd/2} ac 0
Rfpp5 fpp5_s fpp5 10
Vfpp6 fpp6_s 0 dc {vdd/2} ac 0
Rfpp6 fpp6_s fpp6 10
Vcsbp csbp_s 0 dc {vdd/2} ac 0
Rcsbp csbp_s csbp 10
Vcibp cibp_s 0 dc {vdd/2} ac 0
Rcibp cibp_s cibp 10
Vcpn0 cpn0_s 0 dc {vdd/2} ac 0
Rcpn0 cpn0_s cpn0 10
Vcpn1 cpn1_s 0 dc {vdd/2} ac 0
Rcpn1 cpn1_s cpn1 10
Vcpn2 cpn2_s 0 dc {vdd/2} ac 0
Rcpn2 cpn2_s cpn2 10
Vcpn3 cpn3_s 0 dc {vdd/2} ac 0
Rcpn3 cpn3_s cpn3 10
Vfpn0 fpn0_s 0 dc {vdd/2} ac 0
Rfpn0 fpn0_s fpn0 10
Vfpn1 fpn1_s 0 dc {vdd/2} ac 0
Rfpn1 fpn1_s fpn1 10
Vfpn2 fpn2_s 0 dc {vdd/2} ac 0
Rfpn2 fpn2_s fpn2 10
Vfpn3 fpn3_s 0 dc {vdd/2} ac 0
Rfpn3 fpn3_s fpn3 10
Vfpn4 fpn4_s 0 dc {vdd/2} ac 0
Rfpn4 fpn4_s fpn4 10
Vfpn5 fpn5_s 0 dc {vdd/2} ac 0
Rfpn5 fpn5_s fpn5 10
Vfpn6 fpn6_s 0 dc {vdd/2} ac 0
Rfpn6 fpn6_s fpn6 10
Vcsbn csbn_s 0 dc {vdd/2} ac 0
Rcsbn csbn_s csbn 10
Vcibn cibn_s 0 dc {vdd/2} ac 0
Rcibn cibn_s cibn 10

* summing-side plates
Vtopp topp_s 0 dc {vdd/2} ac 0
Rtopp topp topp_s 10
Vciap ciap_s 0 dc {vdd/2} ac 0
Rciap ciap ciap_s 10
Vtopn topn_s 0 dc {vdd/2} ac 0
Rtopn topn topn_s 10
Vcian cian_s 0 dc {vdd/2} ac 0
Rcian cian cian_s 10

.control
set num_threads=1
let f = 1e6
let w = 2*pi*f
compose units values 4 4 4 4 1 1 1 1 1 1 1 15 15
let cp = vector(13)
let cn = vector(13)

* one AC point for each driven element, C from the summing-side current
let k = 0
foreach el cpp0 cpp1 cpp2 cpp3 fpp0 fpp1 fpp2 fpp3 fpp4 fpp5 fpp6 csbp
  alter @v{$el}[acmag] = 1
  ac lin 1 $&f $&f
  let cp[k] = imag(i(vtopp))/w
  alter @v{$el}[acmag] = 0
  let k = k + 1
end
alter @vcibp[acmag] = 1
ac lin 1 $&f $&f
let cp[12] = imag(i(vciap))/w
alter @vcibp[acmag] = 0

let k = 0
foreach el cpn0 cpn1 cpn2 cpn3 fpn0 fpn1 fpn2 fpn3 fpn4 fpn5 fpn6 csbn
  alter @v{$el}[acmag] = 1
  ac lin 1 $&f $&f
  let cn[k] = imag(i(vtopn))/w
  alter @v{$el}[acmag] = 0
  let k = k + 1
end
alter @vcibn[acmag] = 1
ac lin 1 $&f $&f
let cn[12] = imag(i(vcian))/w
alter @vcibn[acmag] = 0

* unit of each side and the errors
let cup = mean(cp)*13/53
let cun = mean(cn)*13/53
let errp = 100*abs(cp/(units*cup) - 1)
let errn = 100*abs(cn/(units*cun) - 1)
let worst = vecmax(errp)
if vecmax(errn) > worst
  let worst = vecmax(errn)
end
echo "ratio_err_pct = $&worst"

let k = 0
foreach el cpp0 cpp1 cpp2 cpp3 fpp0 fpp1 fpp2 fpp3 fpp4 fpp5 fpp6 csbp cibp
  let e = errp[k]
  echo "err_{$el}_pct = $&e"
  let k = k + 1
end
let k = 0
foreach el cpn0 cpn1 cpn2 cpn3 fpn0 fpn1 fpn2 fpn3 fpn4 fpn5 fpn6 csbn cibn
  let e = errn[k]
  echo "err_{$el}_pct = $&e"
  let k = k + 1
end

* element values in fF, each side
let k = 0
foreach el cpp0 cpp1 cpp2 cpp3 fpp0 fpp1 fpp2 fpp3 fpp4 fpp5 fpp6 csbp cibp
  let c = cp[k]*1e15
  echo "c_{$el}_ff = $&c"
  let k = k + 1
end
let k = 0
foreach el cpn0 cpn1 cpn2 cpn3 fpn0 fpn1 fpn2 fpn3 fpn4 fpn5 fpn6 csbn cibn
  let c = cn[k]*1e15
  echo "c_{$el}_ff = $&c"
  let k = k + 1
end
* print rather than echo, which rounds to six digits
let cs_gain_p = cp[11]/(15*cup)
let cs_gain_n = cn[11]/(15*cun)
let cu_p_ff = cup*1e15
let cu_n_ff = cun*1e15
print cs_gain_p cs_gain_n cu_p_ff cu_n_ff
.endc
.end
