# test sheet

{{header}}

{{pins}}

{{conditions}}


{{runs}}

{{verdict}}

{{table hysteresis tpd/vcm offset_3sigma hysteresis_alone cmfb_pm/cload}}

{{table repeat_tt vod_trimmed vocm}}

{{table model_tpd? flow_*?}}

{{others}}

Code 8 spans {{min vod_code8}} to {{max vod_code8}}, typical {{typ vod_code8}}. Eye from run {{run prbs}}, core alone from run {{run rx_core:hyst}}, curves from run {{run cmfb curve.txt}}. IBIAS at {{ibias_pin}}.

{{code8}}
