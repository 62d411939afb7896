zamtune hold of the tuning loop through 1 ms of power-down

* Timing
* en falls at tfall, and the clock stops 1 us later. make hold-phases moves tfall over one clock
* cycle in eighths; tfall is the phase that held the charge farthest from its locked mean there.
.param tfall=30.04125u
.param tenable=1031u
.param ton=20.2u

* Supply
vdd vdd 0 {vdd}

* Enable, power-down and enable again
* The lock starts at ton from the preset state below, and the circuit idles in power-down
* before it. The reference current stays on for 1 us after en falls, because the hold is taken
* on the next clock edge, with the biases still running.
venable enable_source 0 pwl(0 0 {ton} 0 {ton+2n} {vdd} {tfall} {vdd} {tfall+2n} 0 {tenable} 0 {tenable+2n} {vdd})
renable enable_source en 1k
iref vdd ibias pwl(0 0 {ton} 0 {ton+2n} 10u {tfall+1u} 10u {tfall+1.002u} 0 {tenable} 0 {tenable+2n} 10u)

* Clock, stopped through the power-down
* It starts 80 periods later than at t = 0, so en falls at the same clock and chop phase.
vclocklock clock_lock 0 pulse(0 {vdd} {ton-190n} 2n 2n 123n 250n 44)
vclockwake clock_source clock_lock pulse(0 {vdd} {tenable+10n} 2n 2n 123n 250n)
rclock clock_source clk 1k

* Wake count of 8
vcounthigh count_high 0 dc {vdd}
vcountlow count_low 0 dc 0
rcount0 count_low wc0 1k
rcount1 count_low wc1 1k
rcount2 count_low wc2 1k
rcount3 count_high wc3 1k
rcount4 count_low wc4 1k
rcount5 count_low wc5 1k

* Tuning loop with its ladder load
* The ladder is left out, and its twenty-four-device triode stacks load vc with about 80 fF per unit.
* In power-down vc is cut from vc_int, so the stacks' gate leakage does not reach the held charge.
* signoff puts the drawn ladder in place of any subcircuit named ladder, so the load has its own
* name, and the whole circuit comes from the copy of ip/zamtune.sp that make writes with its
* ladder instance on it.
.subckt ladder_load vdd vss inp inn outp outn vc vcm vbn vbp vbc
cload vc vss 0.64p
rloadp outp vcm 100k
rloadn outn vcm 100k
.ends ladder_load
rinp vcm inp 1k
rinn vcm inn 1k
.include ip/tuning.sp
.include build/bench/zamtune_ladder_load.sp
.include ip/wake_sequencer_cosim.sp
xdut vdd 0 inp inn outp outn vcm ibias clk en wc0 wc1 wc2 wc3 wc4 wc5 ready zamtune
cloadp outp 0 200f
cloadn outn 0 200f
cready ready 0 50f

* Preset the locked state
* The lock takes 20 us from an empty string and an estimated charge, and most of the run time
* went there. Ideal switches hold Cint's charge, x, vcm and the string ends at the locked
* state of this bench at 105 C (benches/wake_start.inc, make wake-fit) through the idle
* power-down and the bias start-up, and let go 0.7 us before the hold is released. The charge
* is preset 2 mV under the lock, because the release of the hold lifts it by about that much.
.include benches/wake_start.inc
vpreset preset 0 pwl(0 1 {ton+1.5u} 1 {ton+1.502u} 0)
vpresetcm preset_cm 0 {wake_vcm}
vpresetx preset_x 0 {wake_vcm + wake_x}
vpresetint preset_int 0 {wake_vcm + wake_x + wake_held - 2m}
vpresettop preset_top 0 {wake_vcm + wake_top}
vpresetbottom preset_bottom 0 {wake_vcm + wake_bottom}
spresetcm preset_cm vcm preset 0 preset_switch
spresetx preset_x xdut.xtuning.x preset 0 preset_switch
spresetint preset_int xdut.vc_int preset 0 preset_switch
spresetvc preset_int xdut.vc preset 0 preset_switch
spresettop preset_top xdut.vsp preset 0 preset_switch
spresetbottom preset_bottom xdut.vsn preset 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e16

* Keep the time step short while the biases start
* A Newton step that diverges leaves NaN in the solution, and every retry starts from it, because
* the kit's OSDI models take no predictor, so the run stops with "timestep too small". Breakpoints
* every 1 ns hold the step short for 100 ns after each enable edge, and for 150 ns around each
* release and where the biases turn off after the hold is taken.
vsteps steps 0 pwl(0 0
+ {ton} 0 {ton+1n} 0 {ton+2n} 0 {ton+3n} 0 {ton+4n} 0 {ton+5n} 0 {ton+6n} 0 {ton+7n} 0 {ton+8n} 0 {ton+9n} 0
+ {ton+10n} 0 {ton+11n} 0 {ton+12n} 0 {ton+13n} 0 {ton+14n} 0 {ton+15n} 0 {ton+16n} 0 {ton+17n} 0 {ton+18n} 0 {ton+19n} 0
+ {ton+20n} 0 {ton+21n} 0 {ton+22n} 0 {ton+23n} 0 {ton+24n} 0 {ton+25n} 0 {ton+26n} 0 {ton+27n} 0 {ton+28n} 0 {ton+29n} 0
+ {ton+30n} 0 {ton+31n} 0 {ton+32n} 0 {ton+33n} 0 {ton+34n} 0 {ton+35n} 0 {ton+36n} 0 {ton+37n} 0 {ton+38n} 0 {ton+39n} 0
+ {ton+40n} 0 {ton+41n} 0 {ton+42n} 0 {ton+43n} 0 {ton+44n} 0 {ton+45n} 0 {ton+46n} 0 {ton+47n} 0 {ton+48n} 0 {ton+49n} 0
+ {ton+50n} 0 {ton+51n} 0 {ton+52n} 0 {ton+53n} 0 {ton+54n} 0 {ton+55n} 0 {ton+56n} 0 {ton+57n} 0 {ton+58n} 0 {ton+59n} 0
+ {ton+60n} 0 {ton+61n} 0 {ton+62n} 0 {ton+63n} 0 {ton+64n} 0 {ton+65n} 0 {ton+66n} 0 {ton+67n} 0 {ton+68n} 0 {ton+69n} 0
+ {ton+70n} 0 {ton+71n} 0 {ton+72n} 0 {ton+73n} 0 {ton+74n} 0 {ton+75n} 0 {ton+76n} 0 {ton+77n} 0 {ton+78n} 0 {ton+79n} 0
+ {ton+80n} 0 {ton+81n} 0 {ton+82n} 0 {ton+83n} 0 {ton+84n} 0 {ton+85n} 0 {ton+86n} 0 {ton+87n} 0 {ton+88n} 0 {ton+89n} 0
+ {ton+90n} 0 {ton+91n} 0 {ton+92n} 0 {ton+93n} 0 {ton+94n} 0 {ton+95n} 0 {ton+96n} 0 {ton+97n} 0 {ton+98n} 0 {ton+99n} 0
+ {ton+100n} 0
+ {ton+2250n} 0 {ton+2251n} 0 {ton+2252n} 0 {ton+2253n} 0 {ton+2254n} 0 {ton+2255n} 0 {ton+2256n} 0 {ton+2257n} 0 {ton+2258n} 0 {ton+2259n} 0
+ {ton+2260n} 0 {ton+2261n} 0 {ton+2262n} 0 {ton+2263n} 0 {ton+2264n} 0 {ton+2265n} 0 {ton+2266n} 0 {ton+2267n} 0 {ton+2268n} 0 {ton+2269n} 0
+ {ton+2270n} 0 {ton+2271n} 0 {ton+2272n} 0 {ton+2273n} 0 {ton+2274n} 0 {ton+2275n} 0 {ton+2276n} 0 {ton+2277n} 0 {ton+2278n} 0 {ton+2279n} 0
+ {ton+2280n} 0 {ton+2281n} 0 {ton+2282n} 0 {ton+2283n} 0 {ton+2284n} 0 {ton+2285n} 0 {ton+2286n} 0 {ton+2287n} 0 {ton+2288n} 0 {ton+2289n} 0
+ {ton+2290n} 0 {ton+2291n} 0 {ton+2292n} 0 {ton+2293n} 0 {ton+2294n} 0 {ton+2295n} 0 {ton+2296n} 0 {ton+2297n} 0 {ton+2298n} 0 {ton+2299n} 0
+ {ton+2300n} 0 {ton+2301n} 0 {ton+2302n} 0 {ton+2303n} 0 {ton+2304n} 0 {ton+2305n} 0 {ton+2306n} 0 {ton+2307n} 0 {ton+2308n} 0 {ton+2309n} 0
+ {ton+2310n} 0 {ton+2311n} 0 {ton+2312n} 0 {ton+2313n} 0 {ton+2314n} 0 {ton+2315n} 0 {ton+2316n} 0 {ton+2317n} 0 {ton+2318n} 0 {ton+2319n} 0
+ {ton+2320n} 0 {ton+2321n} 0 {ton+2322n} 0 {ton+2323n} 0 {ton+2324n} 0 {ton+2325n} 0 {ton+2326n} 0 {ton+2327n} 0 {ton+2328n} 0 {ton+2329n} 0
+ {ton+2330n} 0 {ton+2331n} 0 {ton+2332n} 0 {ton+2333n} 0 {ton+2334n} 0 {ton+2335n} 0 {ton+2336n} 0 {ton+2337n} 0 {ton+2338n} 0 {ton+2339n} 0
+ {ton+2340n} 0 {ton+2341n} 0 {ton+2342n} 0 {ton+2343n} 0 {ton+2344n} 0 {ton+2345n} 0 {ton+2346n} 0 {ton+2347n} 0 {ton+2348n} 0 {ton+2349n} 0
+ {ton+2350n} 0 {ton+2351n} 0 {ton+2352n} 0 {ton+2353n} 0 {ton+2354n} 0 {ton+2355n} 0 {ton+2356n} 0 {ton+2357n} 0 {ton+2358n} 0 {ton+2359n} 0
+ {ton+2360n} 0 {ton+2361n} 0 {ton+2362n} 0 {ton+2363n} 0 {ton+2364n} 0 {ton+2365n} 0 {ton+2366n} 0 {ton+2367n} 0 {ton+2368n} 0 {ton+2369n} 0
+ {ton+2370n} 0 {ton+2371n} 0 {ton+2372n} 0 {ton+2373n} 0 {ton+2374n} 0 {ton+2375n} 0 {ton+2376n} 0 {ton+2377n} 0 {ton+2378n} 0 {ton+2379n} 0
+ {ton+2380n} 0 {ton+2381n} 0 {ton+2382n} 0 {ton+2383n} 0 {ton+2384n} 0 {ton+2385n} 0 {ton+2386n} 0 {ton+2387n} 0 {ton+2388n} 0 {ton+2389n} 0
+ {ton+2390n} 0 {ton+2391n} 0 {ton+2392n} 0 {ton+2393n} 0 {ton+2394n} 0 {ton+2395n} 0 {ton+2396n} 0 {ton+2397n} 0 {ton+2398n} 0 {ton+2399n} 0
+ {ton+2400n} 0
+ {tfall+200n} 0 {tfall+201n} 0 {tfall+202n} 0 {tfall+203n} 0 {tfall+204n} 0 {tfall+205n} 0 {tfall+206n} 0 {tfall+207n} 0 {tfall+208n} 0 {tfall+209n} 0
+ {tfall+210n} 0 {tfall+211n} 0 {tfall+212n} 0 {tfall+213n} 0 {tfall+214n} 0 {tfall+215n} 0 {tfall+216n} 0 {tfall+217n} 0 {tfall+218n} 0 {tfall+219n} 0
+ {tfall+220n} 0 {tfall+221n} 0 {tfall+222n} 0 {tfall+223n} 0 {tfall+224n} 0 {tfall+225n} 0 {tfall+226n} 0 {tfall+227n} 0 {tfall+228n} 0 {tfall+229n} 0
+ {tfall+230n} 0 {tfall+231n} 0 {tfall+232n} 0 {tfall+233n} 0 {tfall+234n} 0 {tfall+235n} 0 {tfall+236n} 0 {tfall+237n} 0 {tfall+238n} 0 {tfall+239n} 0
+ {tfall+240n} 0 {tfall+241n} 0 {tfall+242n} 0 {tfall+243n} 0 {tfall+244n} 0 {tfall+245n} 0 {tfall+246n} 0 {tfall+247n} 0 {tfall+248n} 0 {tfall+249n} 0
+ {tfall+250n} 0 {tfall+251n} 0 {tfall+252n} 0 {tfall+253n} 0 {tfall+254n} 0 {tfall+255n} 0 {tfall+256n} 0 {tfall+257n} 0 {tfall+258n} 0 {tfall+259n} 0
+ {tfall+260n} 0 {tfall+261n} 0 {tfall+262n} 0 {tfall+263n} 0 {tfall+264n} 0 {tfall+265n} 0 {tfall+266n} 0 {tfall+267n} 0 {tfall+268n} 0 {tfall+269n} 0
+ {tfall+270n} 0 {tfall+271n} 0 {tfall+272n} 0 {tfall+273n} 0 {tfall+274n} 0 {tfall+275n} 0 {tfall+276n} 0 {tfall+277n} 0 {tfall+278n} 0 {tfall+279n} 0
+ {tfall+280n} 0 {tfall+281n} 0 {tfall+282n} 0 {tfall+283n} 0 {tfall+284n} 0 {tfall+285n} 0 {tfall+286n} 0 {tfall+287n} 0 {tfall+288n} 0 {tfall+289n} 0
+ {tfall+290n} 0 {tfall+291n} 0 {tfall+292n} 0 {tfall+293n} 0 {tfall+294n} 0 {tfall+295n} 0 {tfall+296n} 0 {tfall+297n} 0 {tfall+298n} 0 {tfall+299n} 0
+ {tfall+300n} 0 {tfall+301n} 0 {tfall+302n} 0 {tfall+303n} 0 {tfall+304n} 0 {tfall+305n} 0 {tfall+306n} 0 {tfall+307n} 0 {tfall+308n} 0 {tfall+309n} 0
+ {tfall+310n} 0 {tfall+311n} 0 {tfall+312n} 0 {tfall+313n} 0 {tfall+314n} 0 {tfall+315n} 0 {tfall+316n} 0 {tfall+317n} 0 {tfall+318n} 0 {tfall+319n} 0
+ {tfall+320n} 0 {tfall+321n} 0 {tfall+322n} 0 {tfall+323n} 0 {tfall+324n} 0 {tfall+325n} 0 {tfall+326n} 0 {tfall+327n} 0 {tfall+328n} 0 {tfall+329n} 0
+ {tfall+330n} 0 {tfall+331n} 0 {tfall+332n} 0 {tfall+333n} 0 {tfall+334n} 0 {tfall+335n} 0 {tfall+336n} 0 {tfall+337n} 0 {tfall+338n} 0 {tfall+339n} 0
+ {tfall+340n} 0 {tfall+341n} 0 {tfall+342n} 0 {tfall+343n} 0 {tfall+344n} 0 {tfall+345n} 0 {tfall+346n} 0 {tfall+347n} 0 {tfall+348n} 0 {tfall+349n} 0
+ {tfall+350n} 0
+ {tenable} 0 {tenable+1n} 0 {tenable+2n} 0 {tenable+3n} 0 {tenable+4n} 0 {tenable+5n} 0 {tenable+6n} 0 {tenable+7n} 0 {tenable+8n} 0 {tenable+9n} 0
+ {tenable+10n} 0 {tenable+11n} 0 {tenable+12n} 0 {tenable+13n} 0 {tenable+14n} 0 {tenable+15n} 0 {tenable+16n} 0 {tenable+17n} 0 {tenable+18n} 0 {tenable+19n} 0
+ {tenable+20n} 0 {tenable+21n} 0 {tenable+22n} 0 {tenable+23n} 0 {tenable+24n} 0 {tenable+25n} 0 {tenable+26n} 0 {tenable+27n} 0 {tenable+28n} 0 {tenable+29n} 0
+ {tenable+30n} 0 {tenable+31n} 0 {tenable+32n} 0 {tenable+33n} 0 {tenable+34n} 0 {tenable+35n} 0 {tenable+36n} 0 {tenable+37n} 0 {tenable+38n} 0 {tenable+39n} 0
+ {tenable+40n} 0 {tenable+41n} 0 {tenable+42n} 0 {tenable+43n} 0 {tenable+44n} 0 {tenable+45n} 0 {tenable+46n} 0 {tenable+47n} 0 {tenable+48n} 0 {tenable+49n} 0
+ {tenable+50n} 0 {tenable+51n} 0 {tenable+52n} 0 {tenable+53n} 0 {tenable+54n} 0 {tenable+55n} 0 {tenable+56n} 0 {tenable+57n} 0 {tenable+58n} 0 {tenable+59n} 0
+ {tenable+60n} 0 {tenable+61n} 0 {tenable+62n} 0 {tenable+63n} 0 {tenable+64n} 0 {tenable+65n} 0 {tenable+66n} 0 {tenable+67n} 0 {tenable+68n} 0 {tenable+69n} 0
+ {tenable+70n} 0 {tenable+71n} 0 {tenable+72n} 0 {tenable+73n} 0 {tenable+74n} 0 {tenable+75n} 0 {tenable+76n} 0 {tenable+77n} 0 {tenable+78n} 0 {tenable+79n} 0
+ {tenable+80n} 0 {tenable+81n} 0 {tenable+82n} 0 {tenable+83n} 0 {tenable+84n} 0 {tenable+85n} 0 {tenable+86n} 0 {tenable+87n} 0 {tenable+88n} 0 {tenable+89n} 0
+ {tenable+90n} 0 {tenable+91n} 0 {tenable+92n} 0 {tenable+93n} 0 {tenable+94n} 0 {tenable+95n} 0 {tenable+96n} 0 {tenable+97n} 0 {tenable+98n} 0 {tenable+99n} 0
+ {tenable+100n} 0
+ {tenable+2250n} 0 {tenable+2251n} 0 {tenable+2252n} 0 {tenable+2253n} 0 {tenable+2254n} 0 {tenable+2255n} 0 {tenable+2256n} 0 {tenable+2257n} 0 {tenable+2258n} 0 {tenable+2259n} 0
+ {tenable+2260n} 0 {tenable+2261n} 0 {tenable+2262n} 0 {tenable+2263n} 0 {tenable+2264n} 0 {tenable+2265n} 0 {tenable+2266n} 0 {tenable+2267n} 0 {tenable+2268n} 0 {tenable+2269n} 0
+ {tenable+2270n} 0 {tenable+2271n} 0 {tenable+2272n} 0 {tenable+2273n} 0 {tenable+2274n} 0 {tenable+2275n} 0 {tenable+2276n} 0 {tenable+2277n} 0 {tenable+2278n} 0 {tenable+2279n} 0
+ {tenable+2280n} 0 {tenable+2281n} 0 {tenable+2282n} 0 {tenable+2283n} 0 {tenable+2284n} 0 {tenable+2285n} 0 {tenable+2286n} 0 {tenable+2287n} 0 {tenable+2288n} 0 {tenable+2289n} 0
+ {tenable+2290n} 0 {tenable+2291n} 0 {tenable+2292n} 0 {tenable+2293n} 0 {tenable+2294n} 0 {tenable+2295n} 0 {tenable+2296n} 0 {tenable+2297n} 0 {tenable+2298n} 0 {tenable+2299n} 0
+ {tenable+2300n} 0 {tenable+2301n} 0 {tenable+2302n} 0 {tenable+2303n} 0 {tenable+2304n} 0 {tenable+2305n} 0 {tenable+2306n} 0 {tenable+2307n} 0 {tenable+2308n} 0 {tenable+2309n} 0
+ {tenable+2310n} 0 {tenable+2311n} 0 {tenable+2312n} 0 {tenable+2313n} 0 {tenable+2314n} 0 {tenable+2315n} 0 {tenable+2316n} 0 {tenable+2317n} 0 {tenable+2318n} 0 {tenable+2319n} 0
+ {tenable+2320n} 0 {tenable+2321n} 0 {tenable+2322n} 0 {tenable+2323n} 0 {tenable+2324n} 0 {tenable+2325n} 0 {tenable+2326n} 0 {tenable+2327n} 0 {tenable+2328n} 0 {tenable+2329n} 0
+ {tenable+2330n} 0 {tenable+2331n} 0 {tenable+2332n} 0 {tenable+2333n} 0 {tenable+2334n} 0 {tenable+2335n} 0 {tenable+2336n} 0 {tenable+2337n} 0 {tenable+2338n} 0 {tenable+2339n} 0
+ {tenable+2340n} 0 {tenable+2341n} 0 {tenable+2342n} 0 {tenable+2343n} 0 {tenable+2344n} 0 {tenable+2345n} 0 {tenable+2346n} 0 {tenable+2347n} 0 {tenable+2348n} 0 {tenable+2349n} 0
+ {tenable+2350n} 0 {tenable+2351n} 0 {tenable+2352n} 0 {tenable+2353n} 0 {tenable+2354n} 0 {tenable+2355n} 0 {tenable+2356n} 0 {tenable+2357n} 0 {tenable+2358n} 0 {tenable+2359n} 0
+ {tenable+2360n} 0 {tenable+2361n} 0 {tenable+2362n} 0 {tenable+2363n} 0 {tenable+2364n} 0 {tenable+2365n} 0 {tenable+2366n} 0 {tenable+2367n} 0 {tenable+2368n} 0 {tenable+2369n} 0
+ {tenable+2370n} 0 {tenable+2371n} 0 {tenable+2372n} 0 {tenable+2373n} 0 {tenable+2374n} 0 {tenable+2375n} 0 {tenable+2376n} 0 {tenable+2377n} 0 {tenable+2378n} 0 {tenable+2379n} 0
+ {tenable+2380n} 0 {tenable+2381n} 0 {tenable+2382n} 0 {tenable+2383n} 0 {tenable+2384n} 0 {tenable+2385n} 0 {tenable+2386n} 0 {tenable+2387n} 0 {tenable+2388n} 0 {tenable+2389n} 0
+ {tenable+2390n} 0 {tenable+2391n} 0 {tenable+2392n} 0 {tenable+2393n} 0 {tenable+2394n} 0 {tenable+2395n} 0 {tenable+2396n} 0 {tenable+2397n} 0 {tenable+2398n} 0 {tenable+2399n} 0
+ {tenable+2400n} 0)
rsteps steps 0 1meg

* Clock-low state of the phase generator as the first Newton guess
.nodeset v(xdut.ph1)=0 v(xdut.ph1b)={vdd} v(xdut.ph2)={vdd} v(xdut.ph2b)=0
+ v(xdut.xphase.set1b)={vdd} v(xdut.xphase.slow1)={vdd} v(xdut.xphase.del1b)={vdd}
+ v(xdut.xphase.set2b)=0 v(xdut.xphase.slow2)=0 v(xdut.xphase.del2b)=0 v(xdut.xphase.clkb)={vdd}

.options method=gear reltol=1e-3

.control
save vdd en xdut.hold xdut.act vcm xdut.vc_int xdut.vc xdut.xtuning.x xdut.vsp xdut.vsn xdut.vdp xdut.vdn xdut.xbias.vladder

* Restore part of the time-step control
* The XSPICE sequencer makes ngspice lower trtol to 1. At 7 the hold deck stopped at the first
* enable edge at tt, so it is 3, as in the main deck.
set xtrtol=3
tran 10n 1035u 0 5u
let tenable = 1031e-6
let held = v(xdut.vc_int) - v(xdut.xtuning.x)
let vc_rel = v(xdut.vc) - v(vcm)

* Locked, eight clock cycles before en falls
meas tran locked_v avg held from=28.01u to=30.01u
meas tran locked_vc avg vc_rel from=28.01u to=30.01u
let locked_mv = locked_v*1000
echo "locked_mv = $&locked_mv"

* Locked state for tools/wake_fit.py
let x_rel = v(xdut.xtuning.x) - v(vcm)
let top_rel = v(xdut.vsp) - v(vcm)
let bottom_rel = v(xdut.vsn) - v(vcm)
meas tran wake_vcm avg v(vcm) from=28.01u to=30.01u
meas tran wake_x avg x_rel from=28.01u to=30.01u
meas tran wake_top avg top_rel from=28.01u to=30.01u
meas tran wake_bottom avg bottom_rel from=28.01u to=30.01u
meas tran wake_vdd avg v(vdd) from=28.01u to=30.01u
echo "wake_vcm = $&wake_vcm"
echo "wake_x = $&wake_x"
echo "wake_held = $&locked_v"
echo "wake_top = $&wake_top"
echo "wake_bottom = $&wake_bottom"
echo "wake_vdd = $&wake_vdd"

* Hold taken
meas tran t_hold when v(xdut.hold)=0.6 rise=1 from=29.9u
let t_read = t_hold + 20n
meas tran hold_v find held at=$&t_read
let hold_mv = hold_v*1000
let phase_error_mv = abs(hold_v - locked_v)*1000
echo "hold_mv = $&hold_mv"
echo "phase_error_mv = $&phase_error_mv"

* Biases off
meas tran t_off when v(xdut.act)=0.6 fall=1 from=29.9u
let t_read = t_off + 200n
meas tran off_v find held at=$&t_read
let off_mv = off_v*1000
echo "off_mv = $&off_mv"

* After 1 ms of power-down
let t_read = tenable - 10n
meas tran down_v find held at=$&t_read
meas tran down_x find v(xdut.xtuning.x) at=$&t_read
let down_mv = down_v*1000
let droop_mv = abs(down_v - hold_v)*1000
echo "down_mv = $&down_mv"
echo "floating_x_v = $&down_x"
echo "droop_mv = $&droop_mv"

* Enable, x restored and release
meas tran t_restored when v(xdut.xtuning.x)=v(vcm) cross=1 from=$&tenable
let restored_us = (t_restored - tenable)*1e6
let t_read = t_restored + 10n
meas tran restored_v find held at=$&t_read
let restored_mv = restored_v*1000
echo "restored_us = $&restored_us"
echo "restored_mv = $&restored_mv"
meas tran t_release when v(xdut.hold)=0.6 fall=1 from=$&tenable
let release_us = (t_release - tenable)*1e6
let t_read = t_release - 10n
meas tran release_v find held at=$&t_read
meas tran release_vc find vc_rel at=$&t_read
let release_mv = release_v*1000
let release_error_mv = abs(release_v - locked_v)*1000
let vc_error_mv = abs(release_vc - locked_vc)*1000
echo "release_us = $&release_us"
echo "release_mv = $&release_mv"
echo "release_error_mv = $&release_error_mv"
echo "vc_error_mv = $&vc_error_mv"

set wr_singlescale
set wr_vecnames
wrdata hold.txt v(en) v(xdut.hold) v(xdut.act) v(vcm) v(xdut.vc_int) v(xdut.vc) v(xdut.xtuning.x) v(xdut.vsp) v(xdut.vsn) v(xdut.vdp) v(xdut.vdn) v(xdut.xbias.vladder)
.endc
.end
