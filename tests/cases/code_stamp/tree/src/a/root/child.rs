use super::super::up::Up;

pub fn twice(value: f64) -> f64 {
    let _ = Up;
    2.0 * value
}
