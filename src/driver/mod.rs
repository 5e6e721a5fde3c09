pub mod bench;
pub mod ceff;
pub mod drive;
pub mod gate;
pub mod models;
pub mod record;
pub mod report;
pub mod second;
pub mod sweep;
pub mod thevenin;

use crate::spice::runner::Usage;
use serde::{Deserialize, Serialize};

// output edge
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

// shares of the output swing whose crossings the sweep measures
pub const SHARES: [f64; 5] = [0.1, 0.2, 0.5, 0.8, 0.9];

// Times in s from the input's 50% crossing at which the output has covered 10, 20, 50, 80 and 90%
// of its swing, so that t20 of a falling output is its crossing of 80% of vdd.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Crossings {
    pub t10: f64,
    pub t20: f64,
    pub t50: f64,
    pub t80: f64,
    pub t90: f64,
}

impl Crossings {
    pub fn from_times(times: [f64; 5]) -> Crossings {
        let [t10, t20, t50, t80, t90] = times;
        Crossings { t10, t20, t50, t80, t90 }
    }

    pub fn times(&self) -> [f64; 5] {
        [self.t10, self.t20, self.t50, self.t80, self.t90]
    }
}

// one arc and output edge into a driver pin, with Liberty's names
#[derive(Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub struct Arc {
    pub pin: String,
    pub related: String,
    pub timing_type: String,
    pub edge: Edge,
}

impl Arc {
    // sky130_fd_sc_hd__dfrtp_4/Q/CLK/rise/tt
    pub fn key(&self, cell: &str, corner: &str) -> String {
        format!("{cell}/{}/{}/{}/{corner}", self.pin, self.related, self.edge.name())
    }
}

// the swept crossings of one arc and edge, [slew][load], slews as Liberty slews and loads in F
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ArcSweep {
    pub arc: Arc,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub points: Vec<Vec<Crossings>>,
}

// one sweep deck: every arc into every driver pin of one cell at one corner
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Sweep {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub slew_derate: f64,
    pub run: String,
    pub arcs: Vec<ArcSweep>,
    pub usage: Usage,
}
