//! What the sensitivity path prints per arc: the screen and the variance it keeps, and the
//! range of each kind's early and late sigma.

use super::CellSigma;
use crate::kit::header::Units;

/// Per arc and kind: points, least kept variance, devices kept at that point, and the sigma range.
pub fn screen_lines(found: &CellSigma, units: &Units) -> Vec<String> {
    let ps = units.time_s / 1e-12;
    let mut lines = vec![format!(
        "{} sensitivity: k = {}, {} devices, screen {:.4} ps (three noise widths); a device is left out where both its steps stay under it",
        found.cell,
        found.k,
        found.devices.len(),
        found.screen * ps
    )];
    lines.push(format!("{:<28} {:<16} {:>6} {:>14} {:>8} {:>21} {:>21}", "arc", "table", "points", "kept variance", "devices", "sigma early ps", "sigma late ps"));
    for arc in &found.arcs {
        let kinds: Vec<_> = arc.points.first().map(|point| point.values.iter().map(|values| values.kind).collect()).unwrap_or_default();
        for kind in kinds {
            let values: Vec<_> = arc.points.iter().flat_map(|point| point.values.iter().filter(move |values| values.kind == kind)).collect();
            let least = values.iter().min_by(|a, b| a.spread.kept_variance.total_cmp(&b.spread.kept_variance));
            let range = |pick: &dyn Fn(&super::rss::Spread) -> f64| {
                let low = values.iter().map(|values| pick(&values.spread)).fold(f64::INFINITY, f64::min);
                let high = values.iter().map(|values| pick(&values.spread)).fold(f64::NEG_INFINITY, f64::max);
                format!("{:.3} to {:.3}", low * ps, high * ps)
            };
            lines.push(format!(
                "{:<28} {:<16} {:>6} {:>14} {:>8} {:>21} {:>21}",
                format!("{}->{} {}", arc.related, arc.pin, arc.timing_type),
                kind.liberty(),
                values.len(),
                least.map_or("-".to_string(), |values| format!("{:.6}", values.spread.kept_variance)),
                least.map_or("-".to_string(), |values| format!("{}/{}", values.spread.kept.iter().filter(|kept| **kept).count(), values.spread.kept.len())),
                range(&|spread| spread.early),
                range(&|spread| spread.late)
            ));
        }
    }
    lines
}

pub fn print_screen(found: &CellSigma, units: &Units) {
    for line in screen_lines(found, units) {
        println!("{line}");
    }
}
