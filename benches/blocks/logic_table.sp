Konref pin logic truth table
.include build/models/tt.spice
.include circuit/konref_logic.spice
.temp 27

* Use gear integration, since trapezoidal ringing shows on the edges
.options method=gear

* Supply at 3.3 V, 10 ohm source resistance
Vsup supply 0 3.3
Rsup supply vdd 10

* Count the vectors in binary, one every 2 us with 100 ns edges
* The vector number is EN x 128 + TRIM x 4 + SEL, and every edge starts on a vector boundary.
Vsel0 sel0_src 0 pulse(0 3.3 2u 100n 100n 1.9u 4u)
Vsel1 sel1_src 0 pulse(0 3.3 4u 100n 100n 3.9u 8u)
Vtrim0 trim0_src 0 pulse(0 3.3 8u 100n 100n 7.9u 16u)
Vtrim1 trim1_src 0 pulse(0 3.3 16u 100n 100n 15.9u 32u)
Vtrim2 trim2_src 0 pulse(0 3.3 32u 100n 100n 31.9u 64u)
Vtrim3 trim3_src 0 pulse(0 3.3 64u 100n 100n 63.9u 128u)
Vtrim4 trim4_src 0 pulse(0 3.3 128u 100n 100n 127.9u 256u)
Ven en_src 0 pulse(0 3.3 256u 100n 100n 255.9u 512u)

* Drive the pins through 1 kohm
Rsel0 sel0_src sel0 1k
Rsel1 sel1_src sel1 1k
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Rtrim4 trim4_src trim4 1k
Ren en_src en 1k

* Device under test
xlogic vdd 0 en trim4 trim3 trim2 trim1 trim0 sel1 sel0
+ ena enb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b
+ s1 s1b s2 s2b s3 s3b soff konref_logic

* Load each line with its receivers' gates
Cena ena 0 0.35p
Cenb enb 0 0.35p
Ct4 t4 0 0.1p
Ct3 t3 0 0.1p
Ct2 t2 0 0.15p
Ct1 t1 0 0.2p
Ct0 t0 0 0.3p
Ct4b t4b 0 0.1p
Ct3b t3b 0 0.1p
Ct2b t2b 0 0.15p
Ct1b t1b 0 0.2p
Ct0b t0b 0 0.3p
Cs1 s1 0 0.1p
Cs1b s1b 0 0.1p
Cs2 s2 0 0.1p
Cs2b s2b 0 0.1p
Cs3 s3 0 0.1p
Cs3b s3b 0 0.1p
Csoff soff 0 0.1p

.save v(vdd) v(en) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(sel1) v(sel0)
+ v(ena) v(enb) v(t4) v(t3) v(t2) v(t1) v(t0) v(t4b) v(t3b) v(t2b) v(t1b) v(t0b)
+ v(s1) v(s1b) v(s2) v(s2b) v(s3) v(s3b) v(soff)

.control
set num_threads=1

* Run the 256 vectors
echo logic_table: transient over 256 vectors at 3.3 V
tran 20n 512u

* Resample on a uniform 20 ns grid, 100 points a vector
linearize

* Print every pin 1.8 us into each vector, x unless within 10 percent of a rail
echo logic_table: columns vector en trim4 trim3 trim2 trim1 trim0 sel1 sel0 ena enb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b s1 s1b s2 s2b s3 s3b soff
let unknown = 0
let vector_index = 0
while vector_index lt 256
  let k = vector_index * 100 + 90
  let high = 0.9 * v(vdd)[k]
  let low = 0.1 * v(vdd)[k]
  echo -n "logic_table: $&vector_index"
  foreach node en trim4 trim3 trim2 trim1 trim0 sel1 sel0 ena enb t4 t3 t2 t1 t0 t4b t3b t2b t1b t0b s1 s1b s2 s2b s3 s3b soff
    let level = v($node)[k]
    if level gt high
      echo -n " 1"
    else
      if level lt low
        echo -n " 0"
      else
        echo -n " x"
        let unknown = unknown + 1
      end
    end
  end
  echo
  let vector_index = vector_index + 1
end
echo logic_table: unknown levels = $&unknown
.endc
.end
