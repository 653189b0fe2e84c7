{% macro composite(name, model, gate, rail, end, chains, series) %}
{% for index in range(series) %}
{% set low = rail if index == 0 else name ~ "_" ~ index %}
{% set high = end if index == series - 1 else name ~ "_" ~ (index + 1) %}
X{{ name }}{{ index }} {{ high }} {{ gate }} {{ low }} {{ rail }} {{ model }} W={{ unit_w }} L={{ unit_l }} m={{ chains }}
{% endfor %}
{% endmacro %}
* STAND-IN ELEMENT: ONE SOURCE AND ONE SINK COMPOSITE WITH THEIR CASCODES, EACH INTO A SOURCE AT VCM
{{ composite("sp", pfet, "vbp", "avdd", "psrc", parallel.p, series.p) }}Xcp pcas vcp psrc avdd {{ pfet }} W={{ cascode.w }} L={{ cascode.l }} nf={{ cascode.fingers }}
Vp pcas outp_cm dc 0
{{ composite("sn", nfet, "vbn", "0", "nsrc", parallel.n, series.n) }}Xcn ncas vcn nsrc 0 {{ nfet }} W={{ cascode.w }} L={{ cascode.l }} nf={{ cascode.fingers }}
Vn ncas outn_cm dc 0
Vcmp outp_cm 0 {vcm}
Vcmn outn_cm 0 {vcm}

* GATE LOAD OF THE OTHER {{ elements - 1 }} ELEMENTS
{{ composite("lp", pfet, "vbp", "avdd", "lpsrc", parallel.p * (elements - 1), series.p) }}Xlcp lpcas vcp lpsrc avdd {{ pfet }} W={{ cascode.w }} L={{ cascode.l }} nf={{ cascode.fingers }} m={{ elements - 1 }}
{{ composite("ln", nfet, "vbn", "0", "lnsrc", parallel.n * (elements - 1), series.n) }}Xlcn lncas vcn lnsrc 0 {{ nfet }} W={{ cascode.w }} L={{ cascode.l }} nf={{ cascode.fingers }} m={{ elements - 1 }}
Vload lpcas lncas 0
Vcml lncas 0 {vcm}
