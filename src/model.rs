use serde::{Deserialize, Serialize};

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Unit {
    pub text: String,
    pub si: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Header {
    pub file: String,
    pub library: String,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub time_unit: Unit,
    pub voltage_unit: Unit,
    pub current_unit: Unit,
    pub pulling_resistance_unit: Unit,
    pub leakage_power_unit: Unit,
    pub capacitive_load_unit: Unit,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct KitCell {
    pub name: String,
    pub ports: Vec<String>,
    pub area_um2: f64,
    pub netlist: String,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub cell_rise: Option<Table>,
    pub rise_transition: Option<Table>,
    pub cell_fall: Option<Table>,
    pub fall_transition: Option<Table>,
}

// index_2 is empty for a table of one variable, whose rows then hold one value each
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Constraint {
    pub related_pin: String,
    pub timing_type: String,
    pub rise_constraint: Option<Table>,
    pub fall_constraint: Option<Table>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct InternalPower {
    pub related_pin: Option<String>,
    pub rise_power: Option<Table>,
    pub fall_power: Option<Table>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Leakage {
    pub when: String,
    pub value: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    pub clock: bool,
    pub function: Option<String>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub timing: Vec<Timing>,
    #[serde(default)]
    pub constraints: Vec<Constraint>,
    #[serde(default)]
    pub internal_power: Vec<InternalPower>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Flop {
    pub variables: (String, String),
    pub clocked_on: String,
    pub next_state: String,
    pub clear: Option<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Latch {
    pub variables: (String, String),
    pub enable: String,
    pub data_in: String,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct CellResult {
    pub name: String,
    pub corner: Corner,
    pub area_um2: f64,
    pub pg_pins: Vec<(String, String)>,
    pub ff: Option<Flop>,
    #[serde(default)]
    pub latch: Option<Latch>,
    pub pins: Vec<Pin>,
    #[serde(default)]
    pub leakage: Vec<Leakage>,
    #[serde(default)]
    pub cell_leakage_power: Option<f64>,
    pub run: String,
    pub command: String,
}
