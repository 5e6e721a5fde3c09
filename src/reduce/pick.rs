use super::{ReduceError, Reduction};

#[derive(Debug)]
pub struct Pick<'a> {
    pub reduction: &'a Reduction,
    pub sink: &'a str,
    pub value: f64,
}

// the first net in the list keeps a tie
fn largest<'a>(nets: &'a [Reduction], what: &str, value: impl Fn(&Reduction, usize) -> f64) -> Result<Pick<'a>, ReduceError> {
    let mut best: Option<Pick> = None;
    for reduction in nets {
        for sink in &reduction.sinks {
            let candidate = value(reduction, sink.node);
            if !candidate.is_finite() {
                return Err(ReduceError::Pick { detail: format!("net {} sink {}: {what} is {candidate}", reduction.net, sink.name) });
            }
            if best.as_ref().is_none_or(|pick| candidate > pick.value) {
                best = Some(Pick { reduction, sink: &sink.name, value: candidate });
            }
        }
    }
    best.ok_or_else(|| ReduceError::Pick { detail: format!("no sink to pick the largest {what} from") })
}

pub fn largest_sink_moment(nets: &[Reduction], order: usize) -> Result<Pick<'_>, ReduceError> {
    if !(1..=3).contains(&order) {
        return Err(ReduceError::Pick { detail: format!("moment order {order} cannot be picked, only 1 to 3 (m0 is 1 at every sink)") });
    }
    largest(nets, &format!("|m{order}|"), |reduction, node| reduction.moments.transfer[node][order].abs())
}

pub fn worst_sink_elmore(nets: &[Reduction]) -> Result<Pick<'_>, ReduceError> {
    largest(nets, "Elmore delay", |reduction, node| reduction.elmore[node])
}
