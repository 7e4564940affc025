# Cases for the template check, each a variant of a base cell in cells.tcl
#
# Keys of a case:
#   base      mcml or row
#   edits     shape edits in order: {set NAME ELEMENT}, {add NAME ELEMENT},
#             {first NAME ELEMENT} or {drop NAME}
#   others    further GDS structures {name elements ...}, written after the
#             cell, or before it when othersFirst is 1
#   lef       string map on the base LEF, every old string must occur
#   lefText   the whole LEF instead
#   template  keys of the row template to replace, or remove {key ...}
#   unit      GDS database unit in nm (default 1)
#   flags     check flags instead of the base cell's
#   gdsName   name of the cell's structure in the GDS
#   findings  glob patterns, one for each finding expected; none means PASS

set cases {
    mcml-pass {
        base mcml
    }
    row-pass {
        base row
    }
    mcml-without-flag {
        base mcml
        flags {}
        findings {
            {LEF: CLASS BLOCK for a row cell, expected CORE}
            {LEF: no SITE for a row cell, expected CoreSite}
            {LEF: pin TAIL has no Metal1 shape}
        }
    }
    row-with-flag {
        base row
        flags --mcml
        findings {
            {LEF: CLASS CORE for an MCML cell, expected BLOCK}
            {LEF: no pin TAIL for the pulse track}
            {layout Metal2 track: missing at x 0.000..1.920 y 1.160..1.360 (expected x 0.000..1.920 y 1.160..1.360)}
            {layout: no TAIL label on Metal2 within the track}
        }
    }

    track-5nm-high {
        base mcml
        edits {{set track {rect Metal2 0 1.165 3.84 1.365}}}
        findings {
            {layout Metal2 track: missing at x 0.000..2.300 y 1.160..1.165, x 2.500..3.840 y 1.160..1.165 (expected x 0.000..3.840 y 1.160..1.360)}
        }
    }
    track-5nm-low {
        base mcml
        edits {{set track {rect Metal2 0 1.155 3.84 1.355}}}
        findings {
            {layout Metal2 track: missing at x 0.000..2.300 y 1.355..1.360, x 2.500..3.840 y 1.355..1.360 (expected x 0.000..3.840 y 1.160..1.360)}
        }
    }
    track-one-grid-step {
        base mcml
        edits {{set track {rect Metal2 0 1.58 3.84 1.78}}}
        findings {
            {layout Metal2 track: missing at x 0.000..2.300 y 1.160..1.360, x 2.500..3.840 y 1.160..1.360 (expected x 0.000..3.840 y 1.160..1.360)}
        }
    }
    track-one-grid-step-rebuilt {
        base mcml
        edits {
            {set track {rect Metal2 0 1.58 3.84 1.78}}
            {set tail {text Metal2 TAIL 0.30 1.68}}
        }
        lef {{RECT 0.000 1.160 3.840 1.360} {RECT 0.000 1.580 3.840 1.780}}
        findings {
            {layout Metal2 track: missing at x 0.000..2.300 y 1.160..1.360, x 2.500..3.840 y 1.160..1.360 (expected x 0.000..3.840 y 1.160..1.360)}
            {layout: no TAIL label on Metal2 within the track}
            {LEF pin TAIL Metal2 track: missing at x 0.000..2.300 y 1.160..1.360, x 2.500..3.840 y 1.160..1.360 (expected x 0.000..3.840 y 1.160..1.360)}
        }
    }
    track-5nm-narrow {
        base mcml
        edits {{set track {rect Metal2 0 1.16 3.84 1.355}}}
        findings {
            {layout Metal2 track: missing at x 0.000..2.300 y 1.355..1.360, x 2.500..3.840 y 1.355..1.360 (expected x 0.000..3.840 y 1.160..1.360)}
        }
    }
    track-5nm-wide {
        base mcml
        edits {{set track {rect Metal2 0 1.155 3.84 1.36}}}
        findings {
            {layout Metal2 track: full-width band is y 1.155..1.360, expected y 1.160..1.360}
        }
    }
    track-5nm-short-left {
        base mcml
        edits {{set track {rect Metal2 0.005 1.16 3.84 1.36}}}
        findings {
            {layout Metal2 track: missing at x 0.000..0.005 y 1.160..1.360 (expected x 0.000..3.840 y 1.160..1.360)}
        }
    }
    track-5nm-short-right {
        base mcml
        edits {{set track {rect Metal2 0 1.16 3.835 1.36}}}
        findings {
            {layout Metal2 track: missing at x 3.835..3.840 y 1.160..1.360 (expected x 0.000..3.840 y 1.160..1.360)}
        }
    }
    track-5nm-past-left {
        base mcml
        edits {{set track {rect Metal2 -0.005 1.16 3.84 1.36}}}
        findings {
            {layout Metal2 track: runs over x -0.005..3.840, expected x 0.000..3.840}
        }
    }
    track-5nm-past-right {
        base mcml
        edits {{set track {rect Metal2 0 1.16 3.845 1.36}}}
        findings {
            {layout Metal2 track: runs over x 0.000..3.845, expected x 0.000..3.840}
        }
    }
    track-halves {
        base mcml
        edits {
            {drop track}
            {add lower {rect Metal2 0 1.16 3.84 1.26}}
            {add upper {rect Metal2 0 1.26 3.84 1.36}}
        }
    }
    track-halves-reversed {
        base mcml
        edits {
            {drop track}
            {add upper {rect Metal2 0 1.26 3.84 1.36}}
            {add lower {rect Metal2 0 1.16 3.84 1.26}}
        }
    }
    track-overlapping-pieces {
        base mcml
        edits {
            {drop track}
            {add left {rect Metal2 0 1.16 2.0 1.36}}
            {add right {rect Metal2 1.5 1.16 3.84 1.36}}
        }
    }
    track-overlapping-pieces-reversed {
        base mcml
        edits {
            {drop track}
            {add right {rect Metal2 1.5 1.16 3.84 1.36}}
            {add left {rect Metal2 0 1.16 2.0 1.36}}
        }
    }
    track-with-decoy-after {
        base mcml
        edits {{add decoy {rect Metal2 0 2.42 3.84 2.62}}}
    }
    track-with-decoy-before {
        base mcml
        edits {{first decoy {rect Metal2 0 2.42 3.84 2.62}}}
    }
    track-two-wrong {
        base mcml
        edits {
            {set track {rect Metal2 0 1.165 3.84 1.365}}
            {add second {rect Metal2 0 1.155 3.84 1.355}}
        }
        findings {
            {layout Metal2 track: full-width band is y 1.155..1.365, expected y 1.160..1.360}
        }
    }
    track-two-wrong-reversed {
        base mcml
        edits {
            {set track {rect Metal2 0 1.155 3.84 1.355}}
            {add second {rect Metal2 0 1.165 3.84 1.365}}
        }
        findings {
            {layout Metal2 track: full-width band is y 1.155..1.365, expected y 1.160..1.360}
        }
    }

    tail-label-missing {
        base mcml
        edits {{drop tail}}
        findings {
            {layout: no TAIL label on Metal2 within the track}
        }
    }
    tail-label-5nm-above {
        base mcml
        edits {{set tail {text Metal2 TAIL 0.30 1.365}}}
        findings {
            {layout: no TAIL label on Metal2 within the track}
        }
    }
    tail-label-on-edge {
        base mcml
        edits {{set tail {text Metal2 TAIL 0.30 1.36}}}
    }
    tail-label-on-metal1 {
        base mcml
        edits {{set tail {text Metal1 TAIL 0.30 1.26}}}
        findings {
            {layout: no TAIL label on Metal2 within the track}
        }
    }
    track-second-label-after {
        base mcml
        edits {{add other {text Metal2 X 1.00 1.26}}}
        findings {
            {layout: Metal2 label "X" on the track at (1.000, 1.260)}
        }
    }
    track-second-label-before {
        base mcml
        edits {{first other {text Metal2 X 1.00 1.26}}}
        findings {
            {layout: Metal2 label "X" on the track at (1.000, 1.260)}
        }
    }
    tail-label-twice {
        base mcml
        edits {{first other {text Metal2 TAIL 0.30 2.00}}}
    }

    vss-5nm-short {
        base mcml
        edits {{set vss {rect Metal1 0 -0.22 3.835 0.22}}}
        findings {
            {layout Metal1 VSS rail: missing at x 3.835..3.840 y -0.220..0.220 (expected x 0.000..3.840 y -0.220..0.220)}
        }
    }
    vdd-5nm-narrow {
        base mcml
        edits {{set vdd {rect Metal1 0 3.565 3.84 4.00}}}
        findings {
            {layout Metal1 VDD rail: missing at x 0.000..3.840 y 3.560..3.565 (expected x 0.000..3.840 y 3.560..4.000)}
        }
    }
    vss-5nm-wide {
        base mcml
        edits {{set vss {rect Metal1 0 -0.22 3.84 0.225}}}
        findings {
            {layout Metal1 VSS rail: full-width band is y -0.220..0.225, expected y -0.220..0.220}
        }
    }
    vdd-5nm-past-right {
        base mcml
        edits {{set vdd {rect Metal1 0 3.56 3.845 4.00}}}
        findings {
            {layout Metal1 VDD rail: runs over x 0.000..3.845, expected x 0.000..3.840}
        }
    }
    vss-pieces {
        base mcml
        edits {
            {set vss {rect Metal1 0 -0.22 2.0 0.22}}
            {add vss2 {rect Metal1 2.0 -0.22 3.84 0.22}}
        }
    }
    vss-pieces-reversed {
        base mcml
        edits {
            {set vss {rect Metal1 2.0 -0.22 3.84 0.22}}
            {add vss2 {rect Metal1 0 -0.22 2.0 0.22}}
        }
    }

    nwell-overhang-5nm-short {
        base mcml
        edits {{set nwell {rect NWell -0.235 1.75 4.08 4.17}}}
        findings {
            {layout NWell: missing at x -0.240..-0.235 y 1.750..4.170 (expected x -0.240..4.080 y 1.750..4.170)}
        }
    }
    nwell-5nm-high {
        base mcml
        edits {{set nwell {rect NWell -0.24 1.755 4.08 4.17}}}
        findings {
            {layout NWell: missing at x -0.240..4.080 y 1.750..1.755 (expected x -0.240..4.080 y 1.750..4.170)}
        }
    }
    nwell-overhang-5nm-long {
        base mcml
        edits {{set nwell {rect NWell -0.245 1.75 4.08 4.17}}}
        findings {
            {layout NWell: runs over x -0.245..4.080, expected x -0.240..4.080}
        }
    }

    boundary-one-site-short {
        base mcml
        edits {{set boundary {rect prBoundary 0 0 3.36 3.78}}}
        findings {
            {layout: prBoundary is x 0.000..3.360 y 0.000..3.780, LEF size is x 0.000..3.840 y 0.000..3.780}
        }
    }
    boundary-5nm-low {
        base mcml
        edits {{set boundary {rect prBoundary 0 0 3.84 3.775}}}
        findings {
            {layout: prBoundary is x 0.000..3.840 y 0.000..3.775, LEF size is x 0.000..3.840 y 0.000..3.780}
        }
    }
    layout-one-site-short {
        base mcml
        edits {
            {set boundary {rect prBoundary 0 0 3.36 3.78}}
            {set vss {rect Metal1 0 -0.22 3.36 0.22}}
            {set vdd {rect Metal1 0 3.56 3.36 4.00}}
            {set nwell {rect NWell -0.24 1.75 3.60 4.17}}
            {set track {rect Metal2 0 1.16 3.36 1.36}}
        }
        findings {
            {layout: prBoundary is x 0.000..3.360 y 0.000..3.780, LEF size is x 0.000..3.840 y 0.000..3.780}
            {layout Metal1 VSS rail: missing at x 3.360..3.840 y -0.220..0.220 (expected x 0.000..3.840 y -0.220..0.220)}
            {layout Metal1 VDD rail: missing at x 3.360..3.840 y 3.560..4.000 (expected x 0.000..3.840 y 3.560..4.000)}
            {layout NWell: missing at x 3.600..4.080 y 1.750..4.170 (expected x -0.240..4.080 y 1.750..4.170)}
            {layout Metal2 track: missing at x 3.360..3.840 y 1.160..1.360 (expected x 0.000..3.840 y 1.160..1.360)}
        }
    }
    boundary-missing {
        base mcml
        edits {{drop boundary}}
    }
    boundary-twice {
        base mcml
        edits {{add boundary2 {rect prBoundary 0 0 3.84 3.78}}}
        findings {
            {layout: 2 prBoundary shapes in egstm_tcase_mcml, expected one}
        }
    }

    lef-width-off-site {
        base mcml
        edits {
            {set boundary {rect prBoundary 0 0 3.845 3.78}}
            {set vss {rect Metal1 0 -0.22 3.845 0.22}}
            {set vdd {rect Metal1 0 3.56 3.845 4.00}}
            {set nwell {rect NWell -0.24 1.75 4.085 4.17}}
            {set track {rect Metal2 0 1.16 3.845 1.36}}
        }
        lef {3.840 3.845}
        findings {
            {LEF: width 3.845 um is not a whole number of 0.480 um sites}
        }
    }
    lef-height-5nm-short {
        base mcml
        lef {{SIZE 3.840 BY 3.780} {SIZE 3.840 BY 3.775}}
        findings {
            {LEF: height 3.775 um, template 3.780 um}
        }
    }
    lef-class-core {
        base mcml
        lef {{CLASS BLOCK} {CLASS CORE}}
        findings {
            {LEF: CLASS CORE for an MCML cell, expected BLOCK}
        }
    }
    row-class-block {
        base row
        lef {{CLASS CORE} {CLASS BLOCK}}
        findings {
            {LEF: CLASS BLOCK for a row cell, expected CORE}
        }
    }
    row-site-missing {
        base row
        lef {{  SITE CoreSite ;
} {}}
        findings {
            {LEF: no SITE for a row cell, expected CoreSite}
        }
    }
    row-site-wrong {
        base row
        lef {{SITE CoreSite} {SITE DoubleSite}}
        findings {
            {LEF: SITE DoubleSite for a row cell, expected CoreSite}
        }
    }
    lef-origin-5nm {
        base mcml
        lef {{ORIGIN 0.000 0.000} {ORIGIN 0.000 0.005}}
        findings {
            {LEF: ORIGIN 0.000 0.005, expected 0 0}
        }
    }
    lef-vss-5nm-short {
        base mcml
        lef {{RECT 0.000 -0.220 3.840 0.220} {RECT 0.000 -0.220 3.835 0.220}}
        findings {
            {LEF pin VSS Metal1 rail: missing at x 3.835..3.840 y -0.220..0.220 (expected x 0.000..3.840 y -0.220..0.220)}
        }
    }
    lef-vdd-ground {
        base mcml
        lef {{USE POWER} {USE GROUND}}
        findings {
            {LEF: pin VDD has USE GROUND, expected POWER}
        }
    }
    lef-vss-missing {
        base mcml
        lef {{PIN VSS} {PIN VSSX} {END VSS} {END VSSX}}
        findings {
            {LEF: no pin VSS}
        }
    }
    lef-tail-power {
        base mcml
        lef {{PIN TAIL
    DIRECTION INPUT ;
    USE SIGNAL ;} {PIN TAIL
    DIRECTION INPUT ;
    USE POWER ;}}
        findings {
            {LEF: pin TAIL has USE POWER, expected a signal}
        }
    }
    lef-tail-missing {
        base mcml
        lef {{PIN TAIL} {PIN PULSE} {END TAIL} {END PULSE}}
        findings {
            {LEF: no pin TAIL for the pulse track}
            {LEF: pin PULSE has no Metal1 shape}
        }
    }
    lef-tail-5nm-high {
        base mcml
        lef {{RECT 0.000 1.160 3.840 1.360} {RECT 0.000 1.165 3.840 1.365}}
        findings {
            {LEF pin TAIL Metal2 track: missing at x 0.000..2.300 y 1.160..1.165, x 2.500..3.840 y 1.160..1.165 (expected x 0.000..3.840 y 1.160..1.360)}
        }
    }

    pin-5nm-off-grid {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900} {RECT 0.385 0.500 0.585 0.900}}
        findings {
            {LEF: pin A holds no 0.200 um square centred on x = k * 0.480 um}
        }
    }
    pin-at-limit {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900} {RECT 0.380 0.500 0.580 0.700}}
    }
    pin-5nm-short {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900} {RECT 0.380 0.500 0.580 0.695}}
        findings {
            {LEF: pin A holds no 0.200 um square centred on x = k * 0.480 um}
        }
    }
    pin-below-track-at-limit {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900} {RECT 0.380 0.750 0.580 0.950}}
    }
    pin-below-track-5nm-near {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900} {RECT 0.380 0.755 0.580 0.955}}
        findings {
            {LEF: pin A has no such square 0.210 um clear of the TAIL track}
        }
    }
    pin-above-track-at-limit {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900} {RECT 0.380 1.570 0.580 1.770}}
    }
    pin-above-track-5nm-near {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900} {RECT 0.380 1.565 0.580 1.765}}
        findings {
            {LEF: pin A has no such square 0.210 um clear of the TAIL track}
        }
    }
    pin-far-column-above-track {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900 ;} {RECT 0.380 2.500 0.580 2.600 ;
        RECT 2.780 2.000 2.980 2.400 ;}}
    }
    pin-over-track {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900} {RECT 0.380 0.800 0.580 1.700}}
        findings {
            {LEF: pin A has no such square 0.210 um clear of the TAIL track}
        }
    }
    pin-near-track-row-cell {
        base row
        lef {{RECT 0.31 1.52 0.625 1.85} {RECT 0.38 1.10 0.58 1.40}}
    }
    pin-one-of-two-on-grid {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900 ;} {RECT 0.600 0.500 0.800 0.900 ;
        RECT 0.380 0.500 0.580 0.900 ;}}
    }
    pin-one-of-two-on-grid-reversed {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900 ;} {RECT 0.380 0.500 0.580 0.900 ;
        RECT 0.600 0.500 0.800 0.900 ;}}
    }
    pin-two-off-grid {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900 ;} {RECT 0.385 0.500 0.585 0.900 ;
        RECT 0.600 0.500 0.800 0.900 ;}}
        findings {
            {LEF: pin A holds no 0.200 um square centred on x = k * 0.480 um}
        }
    }
    pin-two-off-grid-reversed {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900 ;} {RECT 0.600 0.500 0.800 0.900 ;
        RECT 0.385 0.500 0.585 0.900 ;}}
        findings {
            {LEF: pin A holds no 0.200 um square centred on x = k * 0.480 um}
        }
    }
    pin-landing-across-two-rects {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900 ;} {RECT 0.380 0.500 0.580 0.600 ;
        RECT 0.380 0.600 0.580 0.700 ;}}
    }
    pin-landing-outside-cell {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900} {RECT -0.100 0.500 0.100 0.900}}
        findings {
            {LEF: pin A holds no 0.200 um square centred on x = k * 0.480 um}
        }
    }
    pin-on-metal2-only {
        base mcml
        lef {{LAYER Metal1 ;
        RECT 0.380 0.500 0.580 0.900} {LAYER Metal2 ;
        RECT 0.380 0.500 0.580 0.900}}
        findings {
            {LEF: pin A has no Metal1 shape}
        }
    }
    pin-polygon {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900} {POLYGON 0.300 0.500 0.700 0.500 0.700 0.600 0.580 0.600 0.580 0.900 0.380 0.900 0.380 0.600 0.300 0.600}}
    }
    pin-polygon-5nm-off-grid {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900} {POLYGON 0.300 0.500 0.700 0.500 0.700 0.600 0.585 0.600 0.585 0.900 0.385 0.900 0.385 0.600 0.300 0.600}}
        findings {
            {LEF: pin A holds no 0.200 um square centred on x = k * 0.480 um}
        }
    }

    lef-size-without-by {
        base mcml
        lef {{SIZE 3.840 BY 3.780} {SIZE 3.840 3.780}}
        findings {
            {LEF: line 9: unparsed SIZE statement "SIZE 3.840 3.780"}
        }
    }
    lef-size-missing {
        base mcml
        lef {{  SIZE 3.840 BY 3.780 ;
} {}}
        findings {
            {LEF: no SIZE statement}
        }
    }
    lef-size-not-a-number {
        base mcml
        lef {{SIZE 3.840} {SIZE 3.8x0}}
        findings {
            {LEF: line 9: "3.8x0" is not a length in um}
        }
    }
    lef-size-without-semicolon {
        base mcml
        lef {{SIZE 3.840 BY 3.780 ;} {SIZE 3.840 BY 3.780}}
        findings {
            {LEF: line 9: unparsed SIZE statement "SIZE 3.840 BY 3.780 PIN A DIRECTION INPUT"}
        }
    }
    lef-size-twice {
        base mcml
        lef {{SIZE 3.840 BY 3.780 ;} {SIZE 3.840 BY 3.780 ;
  SIZE 3.360 BY 3.780 ;}}
        findings {
            {LEF: line 10: second SIZE statement}
        }
    }
    lef-size-off-nm-grid {
        base mcml
        lef {{SIZE 3.840 BY} {SIZE 3.8401 BY}}
        findings {
            {LEF: line 9: 3.8401 um is not on the 1 nm grid}
        }
    }
    lef-rect-three-numbers {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900} {RECT 0.380 0.500 0.580}}
        findings {
            {LEF: line 15: unparsed RECT "RECT 0.380 0.500 0.580"}
        }
    }
    lef-pin-unclosed {
        base mcml
        lef {{  END A
} {}}
        findings {
            {LEF: line 24: END AN inside PIN A}
        }
    }
    lef-string-unterminated {
        base mcml
        lef {{NETEXPR "VDD VDD!" ;} {NETEXPR "VDD VDD! ;}}
        findings {
            {LEF: line 56: unterminated string}
        }
    }
    lef-other-macro-only {
        base mcml
        lef {{egstm_tcase_mcml} {egstm_tcase_other}}
        findings {
            {LEF: * has no MACRO egstm_tcase_mcml}
        }
    }
    lef-leading-dot {
        base mcml
        lef {{RECT 0.380 0.500 0.580 0.900} {RECT .380 .500 .580 .900}}
    }
    lef-cut-inside-statement {
        base mcml
        lefText {MACRO egstm_tcase_mcml
  CLASS BLOCK ;
  SIZE 3.840 BY}
        findings {
            {LEF: line 3: statement "SIZE 3.840 BY" has no closing semicolon}
        }
    }
    lef-empty {
        base mcml
        lefText {}
        findings {
            {LEF: * has no MACRO egstm_tcase_mcml}
        }
    }
    lef-other-macro-before {
        base mcml
        lef {{MACRO egstm_tcase_mcml} {MACRO egstm_tcase_other
  CLASS CORE ;
  SIZE 0.500 BY 1.000 ;
END egstm_tcase_other

MACRO egstm_tcase_mcml}}
    }
    lef-other-macro-after {
        base mcml
        lef {{END LIBRARY} {MACRO egstm_tcase_other
  CLASS CORE ;
  SIZE 0.500 BY 1.000 ;
END egstm_tcase_other

END LIBRARY}}
    }

    template-track-5nm-off-grid {
        base mcml
        template {track {layer Metal2 net TAIL y 1.265 width 0.20}}
        edits {
            {set track {rect Metal2 0 1.165 3.84 1.365}}
            {set tail {text Metal2 TAIL 0.30 1.265}}
        }
        lef {{RECT 0.000 1.160 3.840 1.360} {RECT 0.000 1.165 3.840 1.365}}
        findings {
            {template: track y 1.265 um or its flipped image 2.515 um is off the 0.420 um track grid}
        }
    }
    template-track-one-grid-step {
        base mcml
        template {track {layer Metal2 net TAIL y 1.68 width 0.20}}
        edits {
            {set track {rect Metal2 0 1.58 3.84 1.78}}
            {set tail {text Metal2 TAIL 0.30 1.68}}
        }
        lef {{RECT 0.000 1.160 3.840 1.360} {RECT 0.000 1.580 3.840 1.780}}
    }
    template-track-flip-off-grid {
        base mcml
        template {track {layer Metal2 net TAIL y 0.84 width 0.20} track_grid 0.84}
        edits {
            {set track {rect Metal2 0 0.74 3.84 0.94}}
            {set tail {text Metal2 TAIL 0.30 0.84}}
        }
        lef {{RECT 0.000 1.160 3.840 1.360} {RECT 0.000 0.740 3.840 0.940}}
        findings {
            {template: track y 0.840 um or its flipped image 2.940 um is off the 0.840 um track grid}
            {LEF: pin A has no such square 0.210 um clear of the TAIL track}
            {LEF: pin AN has no such square 0.210 um clear of the TAIL track}
        }
    }
    template-without-grid {
        base mcml
        template {remove track_grid}
        findings {
            {template: key "track_grid" not known in dictionary}
        }
    }
    template-bad-length {
        base mcml
        template {height 3.78um}
        findings {
            {template: "3.78um" is not a length in um}
        }
    }

    hierarchy {
        base mcml
        edits {
            {set vss {sref railv 0 -0.22 MXR90}}
            {add vss2 {sref railv 1.92 0.22 MXR270}}
            {add vss3 {aref railh 4 1 1.92 -0.22 0.48 0 0 0.44}}
            {set vdd {aref railv 4 1 0.96 3.56 0.96 0 0 0.44 R90}}
            {set nwell {aref wellpiece 1 2 -0.24 1.75 4.32 0 0 1.21}}
            {set track {rect Metal2 0 1.16 0.96 1.36}}
            {add track2 {sref trackpair 0.96 1.36 MX}}
            {add track3 {sref pieceh 1.92 1.36 MX}}
            {add track4 {sref pieceh 2.88 1.16 MXR180}}
            {add track5 {sref piecev 3.36 1.16 R90}}
            {add track6 {sref piecev 3.36 1.36 R270}}
        }
        others {
            pieceh {{rect Metal2 0 0 0.48 0.20} {rect Activ 0 0 0.10 0.10}}
            piecev {{rect Metal2 0 0 0.20 0.48} {rect Activ 0 0 0.10 0.10}}
            trackpair {{sref pieceh 0 0} {sref pieceh 0.96 0.20 R180}}
            railh {{rect Metal1 0 0 0.48 0.44}}
            railv {{rect Metal1 0 0 0.44 0.96}}
            wellpiece {{rect NWell 0 0 4.32 1.21}}
        }
    }
    hierarchy-rotation-for-reflection {
        base mcml
        edits {
            {set track {rect Metal2 0 1.16 1.92 1.36}}
            {add track3 {sref pieceh 1.92 1.36 R180}}
            {add track4 {rect Metal2 2.40 1.16 3.84 1.36}}
        }
        others {
            pieceh {{rect Metal2 0 0 0.48 0.20}}
        }
        findings {
            {layout Metal2 track: missing at x 1.920..2.300 y 1.160..1.360 (expected x 0.000..3.840 y 1.160..1.360)}
        }
    }
    hierarchy-unreflected-rail {
        base mcml
        edits {
            {set vss {sref railv 0 -0.22 R90}}
            {add vss2 {rect Metal1 0.96 -0.22 3.84 0.22}}
        }
        others {
            railv {{rect Metal1 0 0 0.44 0.96}}
        }
        findings {
            {layout Metal1 VSS rail: missing at x 0.000..0.960 y -0.220..0.220 (expected x 0.000..3.840 y -0.220..0.220)}
        }
    }
    paths-and-polygons {
        base mcml
        edits {
            {set vss {path Metal1 0.44 4 {0.10 0 3.70 0} 0.10 0.14}}
            {set vdd {path Metal1 0.44 2 {0.22 3.78 3.62 3.78}}}
            {set track {path Metal2 0.20 0 {0 1.26 3.84 1.26}}}
            {set nwell {polygon NWell -0.24 1.75 4.08 1.75 4.08 4.17 2.00 4.17 2.00 4.30 1.00 4.30 1.00 4.17 -0.24 4.17}}
            {add bend {path Metal1 0.20 0 {2.0 1.0 2.0 1.5 2.5 1.5}}}
            {add slant {polygon Activ 0 0 1.0 0 0.5 0.5}}
        }
    }
    path-round-ends {
        base mcml
        edits {{add round {path Metal2 0.20 1 {0 2.5 1.0 2.5}}}}
        findings {
            {layout: path type 1 is not supported}
        }
    }
    path-odd-width {
        base mcml
        edits {{add odd {path Metal1 0.205 0 {0 2.5 1.0 2.5}}}}
        findings {
            {layout: path of odd width 205}
        }
    }
    polygon-slanted-metal1 {
        base mcml
        edits {{add slant {polygon Metal1 2.0 2.0 2.5 2.0 2.5 2.4 2.2 2.4}}}
        findings {
            {layout: polygon edge from (2200,2400) to (2000,2000) is not Manhattan}
        }
    }
    reference-magnified {
        base mcml
        edits {{add big {sref pieceh 1.0 2.5 R0 2}}}
        others {pieceh {{rect Metal2 0 0 0.48 0.20}}}
        findings {
            {layout: magnification 2.0 in a reference to pieceh}
        }
    }
    reference-rotated-45 {
        base mcml
        edits {{add slant {sref pieceh 1.0 2.5 R45}}}
        others {pieceh {{rect Metal2 0 0 0.48 0.20}}}
        findings {
            {layout: rotation by 45.0 degrees}
        }
    }
    reference-undefined {
        base mcml
        edits {{add missing {sref nothing 1.0 2.5}}}
        findings {
            {layout: structure nothing is referenced but not defined}
        }
    }
    reference-loop {
        base mcml
        edits {{add loop {sref loopa 1.0 2.5}}}
        others {loopa {{sref loopb 0 0}} loopb {{sref loopa 0 0}}}
        findings {
            {layout: structure loopa contains itself}
        }
    }
    cell-not-in-gds {
        base mcml
        gdsName egstm_tcase_renamed
        findings {
            {layout: no structure egstm_tcase_mcml in the GDS}
        }
    }
    decoy-structure-after {
        base mcml
        others {egstm_tcase_decoy {{rect Metal2 0 1.50 3.84 1.70} {rect prBoundary 0 0 1.0 1.0}}}
    }
    decoy-structure-before {
        base mcml
        othersFirst 1
        others {egstm_tcase_decoy {{rect Metal2 0 1.50 3.84 1.70} {rect prBoundary 0 0 1.0 1.0}}}
    }
    database-unit-5nm {
        base mcml
        unit 5
    }
    database-unit-5nm-track-off {
        base mcml
        unit 5
        edits {{set track {rect Metal2 0 1.165 3.84 1.365}}}
        findings {
            {layout Metal2 track: missing at x 0.000..2.300 y 1.160..1.165, x 2.500..3.840 y 1.160..1.165 (expected x 0.000..3.840 y 1.160..1.360)}
        }
    }
}
