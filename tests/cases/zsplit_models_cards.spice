* zsplit_models_cards.spice  Binned cards of test_nfet
.option scale=1.0u
.options parser scale=1.0u

.param
+ cj_nominal = {1.0e-3*corner_factor} + 2*AGAUSS(0,1,1)
+ half = {cj_nominal/2}
.param twice=2

* Bins 1 and 2 share l = 1 um, bin 3 lacks mjswgs
.subckt test_nfet d g s b mult=1
.param l=1 w=1 ad=0 as=0 pd=0 ps=0
Mtest_nfet d g s b test_model l={l} w={w} ad={ad} as={as} pd={pd} ps={ps}
.model test_model.1 nmos
+ level = 54 lmin = 1E-7 lmax = 1E-6 wmin = 1E-7 wmax = 1E-5
+ permod = 1 dwc = 0 xw = 0 tnom = 30
+ cjs = {cj_nominal} mjs = 0.5 pbs = 1.0
+ cjsws = 1E-10 mjsws = 0.5 pbsws = 1.0
+ cjswgs = 2E-10 mjswgs = 0.75 pbswgs = 1.0
+ tcj = 1E-3 tcjsw = 0 tcjswg = 0 tpb = 1E-3 tpbsw = 0 tpbswg = 0
.model test_model.2 nmos
+ level = 54 lmin = 1E-6 lmax = 1E-5 wmin = 1E-7 wmax = 1E-5
+ permod = 1 dwc = 0 xw = 0 tnom = 30
+ cjs = 5E-3 mjs = 0.5 pbs = 1.0
+ cjsws = 1E-10 mjsws = 0.5 pbsws = 1.0
+ cjswgs = 2E-10 mjswgs = 0.75 pbswgs = 1.0
+ tcj = 1E-3 tcjsw = 0 tcjswg = 0 tpb = 1E-3 tpbsw = 0 tpbswg = 0
.model test_model.3 nmos
+ level = 54 lmin = 1E-5 lmax = 1E-4 wmin = 1E-7 wmax = 1E-5
+ permod = 1 dwc = 0 xw = 0 tnom = 30
+ cjs = {half} mjs = 0.5 pbs = 1.0
+ cjsws = 1E-10 mjsws = 0.5 pbsws = 1.0
+ cjswgs = 2E-10 pbswgs = 1.0
+ tcj = 1E-3 tcjsw = 0 tcjswg = 0 tpb = 1E-3 tpbsw = 0 tpbswg = 0
.ends test_nfet
