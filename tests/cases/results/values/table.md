| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of the lowest band (transistors, extracted bank once drawn) | at most 2.34 | 2.305 | GHz | ff | 2.062 | 2.305 | met |
| highest frequency of the highest band (transistors) | at least 2.46 | 2.541 | GHz | ss | 2.541 | 2.822 | met |
| tank swing after calibration (transistors) | 0.45 to 0.55 | 0.46 | V | ff | 0.46 | 0.53 | met |
| closed-loop bandwidth (model) | 0.7 to 1.4 | 0.8 | MHz | tt | 0.8 | 1.25 | met |
| rms jitter (model estimate) | at most 2.5 | 2.7 | ps | ss | 2.7 | 2.7 | unmet |
| reference spur (pump bench with oscillator gain) | at most -40 | -42 | dBc | ss sample 2 | -83.5 | -42 | met |
| ref_spur_stretch | at most -45 | -42 | dBc | ss sample 2 | -83.5 | -42 | unmet |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| cycles between divided edges, ten cycles on transistors | 24 to 24 | 24 | cycles | tt | 24 | 24 | met |
| frequency error after settling, behavioural oscillator and dividers | at most 100 | -15.6 | ppm | tt | -21.4 | -12.3 | met |
