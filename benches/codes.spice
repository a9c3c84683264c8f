* lulfilt static code pins

vcode0 code0drive 0 {code0*vdd}
vcode1 code1drive 0 {code1*vdd}
vcode2 code2drive 0 {code2*vdd}
