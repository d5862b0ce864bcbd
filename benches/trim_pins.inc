* ------------------------------------------------------------------------------
* trim_pins.inc  TRIM pins of the macro driven from one code
* ------------------------------------------------------------------------------

* code, two's complement, 0 unless a row sets it
.param code     = 0
.param tu       = {code < 0 ? code + 128 : code}
.param tb6      = {floor(tu/64) - 2*floor(tu/128)}
.param tb5      = {floor(tu/32) - 2*floor(tu/64)}
.param tb4      = {floor(tu/16) - 2*floor(tu/32)}
.param tb3      = {floor(tu/8)  - 2*floor(tu/16)}
.param tb2      = {floor(tu/4)  - 2*floor(tu/8)}
.param tb1      = {floor(tu/2)  - 2*floor(tu/4)}
.param tb0      = {tu           - 2*floor(tu/2)}

* a write at write_at flips the pins set in the mask flip, never by default
.param write_at = 1
.param flip     = 0
.param tf6      = {floor(flip/64) - 2*floor(flip/128)}
.param tf5      = {floor(flip/32) - 2*floor(flip/64)}
.param tf4      = {floor(flip/16) - 2*floor(flip/32)}
.param tf3      = {floor(flip/8)  - 2*floor(flip/16)}
.param tf2      = {floor(flip/4)  - 2*floor(flip/8)}
.param tf1      = {floor(flip/2)  - 2*floor(flip/4)}
.param tf0      = {flip           - 2*floor(flip/2)}
.param tw6      = {tb6 + tf6 - 2*tb6*tf6}
.param tw5      = {tb5 + tf5 - 2*tb5*tf5}
.param tw4      = {tb4 + tf4 - 2*tb4*tf4}
.param tw3      = {tb3 + tf3 - 2*tb3*tf3}
.param tw2      = {tb2 + tf2 - 2*tb2*tf2}
.param tw1      = {tb1 + tf1 - 2*tb1*tf1}
.param tw0      = {tb0 + tf0 - 2*tb0*tf0}
.csparam applied_code = {code}
.csparam written_code = {tw0 + 2*tw1 + 4*tw2 + 8*tw3 + 16*tw4 + 32*tw5 - 64*tw6}

* each pin at the supply's level through 1 kOhm with 2 ns edges, as EN is
* driven, so that it also follows a supply ramp
btrim6 TDRV6 0 v = v(VDD) * ({tb6} + ({tw6} - {tb6}) * min(max((time - {write_at}) / 2n, 0), 1))
btrim5 TDRV5 0 v = v(VDD) * ({tb5} + ({tw5} - {tb5}) * min(max((time - {write_at}) / 2n, 0), 1))
btrim4 TDRV4 0 v = v(VDD) * ({tb4} + ({tw4} - {tb4}) * min(max((time - {write_at}) / 2n, 0), 1))
btrim3 TDRV3 0 v = v(VDD) * ({tb3} + ({tw3} - {tb3}) * min(max((time - {write_at}) / 2n, 0), 1))
btrim2 TDRV2 0 v = v(VDD) * ({tb2} + ({tw2} - {tb2}) * min(max((time - {write_at}) / 2n, 0), 1))
btrim1 TDRV1 0 v = v(VDD) * ({tb1} + ({tw1} - {tb1}) * min(max((time - {write_at}) / 2n, 0), 1))
btrim0 TDRV0 0 v = v(VDD) * ({tb0} + ({tw0} - {tb0}) * min(max((time - {write_at}) / 2n, 0), 1))
rtrim6 TDRV6 TRIM6 1k
rtrim5 TDRV5 TRIM5 1k
rtrim4 TDRV4 TRIM4 1k
rtrim3 TDRV3 TRIM3 1k
rtrim2 TDRV2 TRIM2 1k
rtrim1 TDRV1 TRIM1 1k
rtrim0 TDRV0 TRIM0 1k
