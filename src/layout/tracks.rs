use anyhow::{bail, Result};

/// A net's horizontal run in a channel, from x0 to x1.
#[derive(Clone, Debug, PartialEq)]
pub struct Span {
    pub net: String,
    pub x0: i32,
    pub x1: i32,
}

/// Assigns each span a track by the left-edge rule: spans in order of their left ends, each on
/// the lowest track whose last span ends at least `space` before it. Returns the track of each
/// span in the order given.
pub fn left_edge(spans: &[Span], space: i32, tracks: usize) -> Result<Vec<usize>> {
    let mut order: Vec<usize> = (0..spans.len()).collect();
    order.sort_by_key(|&k| (spans[k].x0, spans[k].x1));
    let mut ends: Vec<i32> = Vec::new();
    let mut assigned = vec![0; spans.len()];
    for k in order {
        let span = &spans[k];
        if span.x1 < span.x0 {
            bail!("net {} runs from {} to {}, backwards", span.net, span.x0, span.x1);
        }
        let track = match ends.iter().position(|&end| end + space <= span.x0) {
            Some(track) => track,
            None if ends.len() < tracks => {
                ends.push(i32::MIN / 2);
                ends.len() - 1
            }
            None => bail!("net {} finds no free track among {tracks} from {} to {}", span.net, span.x0, span.x1),
        };
        ends[track] = span.x1;
        assigned[k] = track;
    }
    Ok(assigned)
}
