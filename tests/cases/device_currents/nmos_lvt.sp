* one nmos_lvt (nfin 3, off) with every terminal on its own source, drain high and then source high
.include {{models}}
.options klu
.temp 25
vd d 0 0.7
vg g 0 0
vs s 0 0
vb b 0 0
nm1 d g s b nmos_lvt l=20n nfin=3
.control
set numdgt=12
op
print vd#branch vg#branch vs#branch vb#branch
print @nm1[ids] @nm1[igd] @nm1[igcd] @nm1[igs] @nm1[igcs] @nm1[iii] @nm1[igidl] @nm1[igisl] @nm1[isub]
alter vd dc=0
alter vs dc=0.7
op
print vd#branch vg#branch vs#branch vb#branch
print @nm1[ids] @nm1[igd] @nm1[igcd] @nm1[igs] @nm1[igcs] @nm1[iii] @nm1[igidl] @nm1[igisl] @nm1[isub]
.endc
.end
