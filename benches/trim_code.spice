* Trim code of the slice's reference: one source, Vcode, whose value 0 to 15 the B-sources
* decode into the four trim pins at vss or v(vdd), so that one dc sweep of Vcode runs every code
* Half a code of offset keeps each floor() clear of its step at the whole codes.
Vcode code 0 dc 8
Btrim0 trim0 0 v = v(vdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Btrim1 trim1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Btrim2 trim2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Btrim3 trim3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
