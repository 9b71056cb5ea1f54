use anyhow::{Result, bail, ensure};
use nalgebra::DMatrix;
use std::fmt;

pub const WINDOW: usize = 5; // points of the Savitzky-Golay fit
pub const LEAST_WINDOW: usize = 5; // a cubic with one point to spare
pub const MOST_WINDOW: usize = 7; // 9 and 11 bend a peak just past an end back inside the sweep
pub const CURRENT_PER_WIDTH: f64 = 1e-7; // A/um, Vth_cW
pub const CURRENT_LW: f64 = 1e-7; // A, Vth_cLW at W/L = 1
pub const S_TH: f64 = 0.4; // V/decade
pub const S_TH_CHOICES: [f64; 2] = [0.4, 0.2];
const ITERATIONS: usize = 100; // Brent
const TOLERANCE: f64 = 1e-12; // V

/// A slope threshold that the constant-slope paper uses.
pub fn check_s_th(s_th: f64) -> Result<()> {
    ensure!(S_TH_CHOICES.contains(&s_th), "S_th {s_th} V/decade is not one of {S_TH_CHOICES:?}");
    Ok(())
}

// DEFINITIONS

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Definition {
    Slope(f64), // Vth_sl at S_th in V/decade
    ConstantWidth,
    ConstantLengthWidth,
    GmMax,   // tangent of Ids at the peak of gm, low Vd
    BetaMax, // tangent of sqrt(Ids) at its steepest, high Vd
    Gm,      // peak gm at low Vd, A/V
}

impl fmt::Display for Definition {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Definition::Slope(s_th) => write!(f, "vth_sl({s_th})"),
            Definition::ConstantWidth => write!(f, "vth_cw"),
            Definition::ConstantLengthWidth => write!(f, "vth_clw"),
            Definition::GmMax => write!(f, "vth_gmmax"),
            Definition::BetaMax => write!(f, "vth_beta"),
            Definition::Gm => write!(f, "gm_max"),
        }
    }
}

impl Definition {
    pub fn parse(text: &str) -> Result<Definition> {
        let definition = match text {
            "vth_cw" => Definition::ConstantWidth,
            "vth_clw" => Definition::ConstantLengthWidth,
            "vth_gmmax" => Definition::GmMax,
            "vth_beta" => Definition::BetaMax,
            "gm_max" => Definition::Gm,
            _ => {
                let s_th = text.strip_prefix("vth_sl(").and_then(|rest| rest.strip_suffix(')')).and_then(|s| s.parse::<f64>().ok());
                match s_th {
                    Some(s_th) => Definition::Slope(s_th),
                    None => bail!("'{text}' is not a threshold definition"),
                }
            }
        };
        Ok(definition)
    }
}

/// Why a curve gives no value for a definition.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Failure {
    NeverReachesSth,
    NoCrossing,
    PeakAtEdge,
    CurrentNotPositive,
}

impl Failure {
    pub const ALL: [Failure; 4] = [Failure::NeverReachesSth, Failure::NoCrossing, Failure::PeakAtEdge, Failure::CurrentNotPositive];

    pub fn code(self) -> &'static str {
        match self {
            Failure::NeverReachesSth => "never-reaches-s-th",
            Failure::NoCrossing => "no-crossing",
            Failure::PeakAtEdge => "peak-at-edge",
            Failure::CurrentNotPositive => "current-not-positive",
        }
    }

    pub fn parse(code: &str) -> Result<Failure> {
        match Failure::ALL.iter().find(|failure| failure.code() == code) {
            Some(failure) => Ok(*failure),
            None => bail!("'{code}' is not an extraction failure ({})", Failure::ALL.map(Failure::code).join(", ")),
        }
    }
}

impl fmt::Display for Failure {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.code())
    }
}

pub type Figure = (Definition, Result<f64, Failure>);

// SAVITZKY-GOLAY

/// Value and slope of the local cubic fit at every point. Each point is fitted on the window
/// centred on it, or on the first or last window of the sweep near its ends. The fit is a cubic
/// and not a quadratic, because the slope of a quadratic is a straight line across an end
/// window, which pushes a peak of gm near an end onto the end point. The slope of a quadratic
/// at a window centre is also off by 17/30 h^2 times the third derivative.
#[derive(Debug, Clone, PartialEq)]
pub struct Fit {
    pub value: Vec<f64>,
    pub slope: Vec<f64>,
}

/// Least-squares weights of a cubic in x over the given offsets: row 0 gives the value at
/// x = 0, row 1 the slope per unit of x.
fn cubic_weights(offsets: &[f64]) -> Result<DMatrix<f64>> {
    let design = DMatrix::from_fn(offsets.len(), 4, |row, column| offsets[row].powi(column as i32));
    let normal = design.transpose() * &design;
    let Some(inverse) = normal.try_inverse() else { bail!("cubic fit over {} points is singular", offsets.len()) };
    Ok(inverse * design.transpose())
}

/// Slope of a local cubic fit at every point, for samples `step` apart. The window is odd
/// and holds 5 to 7 points.
pub fn derivative(values: &[f64], step: f64, window: usize) -> Result<Vec<f64>> {
    Ok(fit(values, step, window)?.slope)
}

pub fn fit(values: &[f64], step: f64, window: usize) -> Result<Fit> {
    ensure!(
        window % 2 == 1 && (LEAST_WINDOW..=MOST_WINDOW).contains(&window),
        "a window of {window} points, it must be odd and {LEAST_WINDOW} to {MOST_WINDOW}"
    );
    ensure!(values.len() >= window, "{} points are fewer than the window of {window}", values.len());
    ensure!(step > 0.0 && step.is_finite(), "step {step} is not positive");
    ensure!(values.iter().all(|value| value.is_finite()), "a value to fit is not finite");
    let half = window / 2;
    let count = values.len();
    let mut value = Vec::with_capacity(count);
    let mut slope = Vec::with_capacity(count);
    let mut cached: Vec<(usize, DMatrix<f64>)> = Vec::new();
    for point in 0..count {
        let first = point.saturating_sub(half).min(count - window);
        let place = point - first;
        let weights = match cached.iter().find(|(at, _)| *at == place) {
            Some((_, weights)) => weights,
            None => {
                let offsets: Vec<f64> = (0..window).map(|k| k as f64 - place as f64).collect();
                cached.push((place, cubic_weights(&offsets)?));
                &cached.last().unwrap().1
            }
        };
        let samples = &values[first..first + window];
        let dot = |row: usize| (0..window).map(|k| weights[(row, k)] * samples[k]).sum::<f64>();
        value.push(dot(0));
        slope.push(dot(1) / step);
    }
    Ok(Fit { value, slope })
}

// ROOTS AND PEAKS

/// Brent's method on a bracket whose ends differ in sign.
pub fn brent(f: impl Fn(f64) -> f64, low: f64, high: f64, tolerance: f64) -> Result<f64> {
    let (mut a, mut b) = (low, high);
    let (mut fa, mut fb) = (f(a), f(b));
    ensure!(fa.is_finite() && fb.is_finite(), "the function is not finite at the bracket [{a}, {b}]");
    if fa == 0.0 {
        return Ok(a);
    }
    if fb == 0.0 {
        return Ok(b);
    }
    ensure!(fa.signum() != fb.signum(), "no sign change over [{a}, {b}]: {fa:e} and {fb:e}");
    let (mut c, mut fc) = (a, fa);
    let mut d = b - a;
    let mut e = d;
    for _ in 0..ITERATIONS {
        if fb.signum() == fc.signum() {
            (c, fc) = (a, fa);
            d = b - a;
            e = d;
        }
        if fc.abs() < fb.abs() {
            (a, b, c) = (b, c, b);
            (fa, fb, fc) = (fb, fc, fb);
        }
        let within = 2.0 * f64::EPSILON * b.abs() + 0.5 * tolerance;
        let middle = 0.5 * (c - b);
        if middle.abs() <= within || fb == 0.0 {
            return Ok(b);
        }
        if e.abs() >= within && fa.abs() > fb.abs() {
            let s = fb / fa;
            let (mut p, mut q);
            if a == c {
                p = 2.0 * middle * s;
                q = 1.0 - s;
            } else {
                let r = fb / fc;
                let t = fa / fc;
                p = s * (2.0 * middle * t * (t - r) - (b - a) * (r - 1.0));
                q = (t - 1.0) * (r - 1.0) * (s - 1.0);
            }
            if p > 0.0 {
                q = -q;
            } else {
                p = -p;
            }
            if 2.0 * p < (3.0 * middle * q - (within * q).abs()).min((e * q).abs()) {
                e = d;
                d = p / q;
            } else {
                d = middle;
                e = d;
            }
        } else {
            d = middle;
            e = d;
        }
        a = b;
        fa = fb;
        b += if d.abs() > within { d } else { within.copysign(middle) };
        fb = f(b);
        ensure!(fb.is_finite(), "the function is not finite at {b}");
    }
    bail!("Brent's method did not converge in {ITERATIONS} steps on [{low}, {high}]")
}

/// The cubic through four points, in Lagrange form.
pub fn cubic(x: [f64; 4], y: [f64; 4]) -> impl Fn(f64) -> f64 {
    move |at| {
        let mut sum = 0.0;
        for i in 0..4 {
            let mut term = y[i];
            for j in 0..4 {
                if j != i {
                    term *= (at - x[j]) / (x[i] - x[j]);
                }
            }
            sum += term;
        }
        sum
    }
}

/// Indices of the four samples around the interval from `left` to `left + 1`, kept inside the sweep.
fn four_around(left: usize, count: usize) -> [usize; 4] {
    let first = left.saturating_sub(1).min(count - 4);
    [first, first + 1, first + 2, first + 3]
}

/// Root of `values - target` in the interval from sample `left` to the next, solved on the
/// local cubic through the four samples around it.
fn root_in(grid: &[f64], values: &[f64], target: f64, left: usize) -> Result<f64> {
    let index = four_around(left, values.len());
    let cubic = cubic(index.map(|k| grid[k]), index.map(|k| values[k] - target));
    brent(cubic, grid[left], grid[left + 1], TOLERANCE)
}

/// Index of the greatest value, the first one where several are equal.
pub fn greatest(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (k, value) in values.iter().enumerate() {
        if best.is_none_or(|b| *value > values[b]) {
            best = Some(k);
        }
    }
    best
}

/// Place and height of the parabola through the peak sample and its neighbours, or None for a
/// peak on the first or last sample.
pub fn peak(grid: &[f64], values: &[f64]) -> Option<(f64, f64)> {
    let k = greatest(values)?;
    if k == 0 || k + 1 == values.len() {
        return None;
    }
    let (before, top, after) = (values[k - 1], values[k], values[k + 1]);
    let bend = before - 2.0 * top + after;
    if bend >= 0.0 {
        return Some((grid[k], top));
    }
    let step = 0.5 * (grid[k + 1] - grid[k - 1]);
    let shift = 0.5 * (before - after) / bend;
    Some((grid[k] + shift * step, top - 0.125 * (before - after).powi(2) / bend))
}

// EXTRACTION

/// One Id-Vg curve on a uniform gate grid, with |Ids| in A and W and L in um.
pub struct Curve<'a> {
    pub vg: &'a [f64],
    pub current: &'a [f64],
    pub w: f64,
    pub l: f64,
    pub low_vd: bool,
}

/// Settings of an extraction run.
#[derive(Debug, Clone, Copy)]
pub struct Settings {
    pub s_th: f64,
    pub window: usize,
}

impl Default for Settings {
    fn default() -> Settings {
        Settings { s_th: S_TH, window: WINDOW }
    }
}

/// Grid step of a curve, which must be uniform and hold at least a window.
fn check_curve(curve: &Curve, window: usize) -> Result<f64> {
    let count = curve.vg.len();
    ensure!(curve.current.len() == count, "{} currents on {count} gate points", curve.current.len());
    ensure!(count >= window.max(4), "{count} gate points are too few to extract from");
    ensure!(curve.w > 0.0 && curve.l > 0.0, "W {} um and L {} um must be positive", curve.w, curve.l);
    ensure!(curve.current.iter().all(|i| i.is_finite()), "a current is not finite");
    let step = curve.vg[1] - curve.vg[0];
    for pair in curve.vg.windows(2) {
        ensure!(((pair[1] - pair[0]) - step).abs() <= 1e-9 && step > 0.0, "the gate grid is not uniform at {} V", pair[0]);
    }
    Ok(step)
}

/// Every definition that Table 1 allows at the curve's Vd.
pub fn extract(curve: &Curve, settings: Settings) -> Result<Vec<Figure>> {
    check_s_th(settings.s_th)?;
    let step = check_curve(curve, settings.window)?;
    let mut figures = vec![
        (Definition::Slope(settings.s_th), slope_threshold(curve, step, settings)?),
        (Definition::ConstantWidth, constant_current(curve, CURRENT_PER_WIDTH * curve.w)?),
        (Definition::ConstantLengthWidth, constant_current(curve, CURRENT_LW * curve.w / curve.l)?),
    ];
    if curve.low_vd {
        let tangent = tangent(curve.vg, curve.current, step, settings.window)?;
        figures.push((Definition::GmMax, tangent.map(|(threshold, _)| threshold)));
        figures.push((Definition::Gm, tangent.map(|(_, slope)| slope)));
    } else if curve.current.iter().any(|&i| i < 0.0) {
        figures.push((Definition::BetaMax, Err(Failure::CurrentNotPositive)));
    } else {
        let root: Vec<f64> = curve.current.iter().map(|i| i.sqrt()).collect();
        figures.push((Definition::BetaMax, tangent(curve.vg, &root, step, settings.window)?.map(|(threshold, _)| threshold)));
    }
    Ok(figures)
}

/// Vth_sl: the first upward crossing of S_th after the least positive S. A falling leakage floor
/// gives a negative S at low Vg, which is not a crossing.
fn slope_threshold(curve: &Curve, step: f64, settings: Settings) -> Result<Result<f64, Failure>> {
    if curve.current.iter().any(|&i| i <= 0.0) {
        return Ok(Err(Failure::CurrentNotPositive));
    }
    let decades: Vec<f64> = curve.current.iter().map(|i| i.log10()).collect();
    let rate = derivative(&decades, step, settings.window)?; // 1/S, decades per volt
    let target = 1.0 / settings.s_th;
    let Some(steepest) = greatest(&rate) else { return Ok(Err(Failure::NeverReachesSth)) };
    if rate[steepest] <= target {
        return Ok(Err(Failure::NeverReachesSth));
    }
    for left in steepest..rate.len() - 1 {
        if rate[left] >= target && rate[left + 1] < target {
            return Ok(Ok(root_in(curve.vg, &rate, target, left)?));
        }
    }
    Ok(Err(Failure::NeverReachesSth))
}

/// Gate voltage where the current first rises through `target`, on the local cubic of log10 Ids.
fn constant_current(curve: &Curve, target: f64) -> Result<Result<f64, Failure>> {
    let current = curve.current;
    let Some(left) = (0..current.len() - 1).find(|&k| current[k] < target && current[k + 1] >= target) else {
        return Ok(Err(Failure::NoCrossing));
    };
    let index = four_around(left, current.len());
    if index.iter().any(|&k| current[k] <= 0.0) {
        return Ok(Err(Failure::CurrentNotPositive));
    }
    let decades: Vec<f64> = current.iter().map(|&i| if i > 0.0 { i.log10() } else { f64::NAN }).collect();
    Ok(Ok(root_in(curve.vg, &decades, target.log10(), left)?))
}

/// Intercept at zero of the tangent at the steepest point of `values`, and that slope. The
/// value at the refined peak comes from the local cubic of the samples, not from the smoothing.
fn tangent(grid: &[f64], values: &[f64], step: f64, window: usize) -> Result<Result<(f64, f64), Failure>> {
    let slope = derivative(values, step, window)?;
    let Some((place, height)) = peak(grid, &slope) else { return Ok(Err(Failure::PeakAtEdge)) };
    let left = grid.iter().rposition(|&v| v <= place).unwrap_or(0).min(grid.len() - 2);
    let index = four_around(left, grid.len());
    let value = cubic(index.map(|k| grid[k]), index.map(|k| values[k]))(place);
    Ok(Ok((place - value / height, height)))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid(count: usize, step: f64) -> Vec<f64> {
        (0..count).map(|k| k as f64 * step).collect()
    }

    // SMOOTHING

    #[test]
    fn the_cubic_fit_is_exact_on_a_cubic_at_every_point() {
        let x = grid(30, 0.005);
        let values: Vec<f64> = x.iter().map(|v| 2.0 + 3.0 * v - 40.0 * v * v + 500.0 * v * v * v).collect();
        for window in [5, 7] {
            let fit = fit(&values, 0.005, window).unwrap();
            for (k, v) in x.iter().enumerate() {
                assert!((fit.slope[k] - (3.0 - 80.0 * v + 1500.0 * v * v)).abs() < 1e-9, "window {window} point {k}");
                assert!((fit.value[k] - values[k]).abs() < 1e-12);
            }
        }
    }

    #[test]
    fn window_just_past_its_limits() {
        let values = vec![1.0; 20];
        derivative(&values, 0.005, 7).unwrap();
        derivative(&values, 0.005, 5).unwrap();
        assert!(derivative(&values, 0.005, 8).unwrap_err().to_string().contains("odd and 5 to 7"));
        assert!(derivative(&values, 0.005, 9).unwrap_err().to_string().contains("odd and 5 to 7"));
        assert!(derivative(&values, 0.005, 3).unwrap_err().to_string().contains("odd and 5 to 7"));
        assert!(derivative(&values, 0.005, 4).is_err());
        assert!(derivative(&values[..6], 0.005, 7).unwrap_err().to_string().contains("fewer than the window"));
        assert!(derivative(&[1.0, f64::NAN, 1.0, 1.0, 1.0], 0.005, 5).is_err());
    }

    #[test]
    fn the_window_smooths_noise_on_a_slope() {
        let x = grid(41, 0.005);
        let noisy: Vec<f64> = x.iter().enumerate().map(|(k, v)| 5.0 * v + if k == 21 { 1e-4 } else { 0.0 }).collect();
        let narrow = derivative(&noisy, 0.005, 5).unwrap();
        let wide = derivative(&noisy, 0.005, 7).unwrap();

        // weights of the next point in the centred cubic slope, 8/12 over 5 points and 58/252 over 7
        let spike = 1e-4 / 0.005;
        assert!((narrow[20] - 5.0 - spike * 8.0 / 12.0).abs() < 1e-9, "{}", narrow[20]);
        assert!((wide[20] - 5.0 - spike * 58.0 / 252.0).abs() < 1e-9, "{}", wide[20]);
    }

    // ROOT FINDER

    #[test]
    fn brent_finds_a_root_and_needs_a_sign_change() {
        let root = brent(|x| x * x * x - 2.0, 0.0, 2.0, 1e-14).unwrap();
        assert!((root - 2f64.cbrt()).abs() < 1e-12, "{root}");
        let root = brent(|x| (x - 0.3).tanh(), 1.0, -1.0, 1e-14).unwrap();
        assert!((root - 0.3).abs() < 1e-12, "{root}");
        assert_eq!(brent(|x| x - 1.0, 1.0, 2.0, 1e-12).unwrap(), 1.0);
        let message = brent(|x| x * x + 1.0, -1.0, 1.0, 1e-12).unwrap_err().to_string();
        assert!(message.contains("no sign change"), "{message}");
        assert!(brent(|_| f64::NAN, 0.0, 1.0, 1e-12).is_err());
    }

    #[test]
    fn the_cubic_passes_its_points_and_reproduces_a_cubic() {
        let f = |x: f64| 1.0 - 2.0 * x + 0.5 * x * x * x;
        let x = [0.1, 0.4, 0.5, 0.9];
        let through = cubic(x, x.map(f));
        for v in x {
            assert!((through(v) - f(v)).abs() < 1e-12);
        }
        assert!((through(0.7) - f(0.7)).abs() < 1e-12);
    }

    // PEAKS

    #[test]
    fn the_greatest_value_in_both_orders() {
        assert_eq!(greatest(&[1.0, 3.0, 2.0]), Some(1));
        assert_eq!(greatest(&[2.0, 3.0, 1.0]), Some(1));
        assert_eq!(greatest(&[1.0, 2.0, 3.0]), Some(2));
        assert_eq!(greatest(&[3.0, 2.0, 1.0]), Some(0));
        assert_eq!(greatest(&[]), None);
    }

    #[test]
    fn a_peak_leans_toward_the_larger_neighbour() {
        let x = [0.0, 1.0, 2.0, 3.0, 4.0];
        let (right, _) = peak(&x, &[0.0, 3.0, 5.0, 4.0, 0.0]).unwrap();
        let (left, _) = peak(&x, &[0.0, 4.0, 5.0, 3.0, 0.0]).unwrap();
        assert!(right > 2.0 && left < 2.0 && ((right - 2.0) + (left - 2.0)).abs() < 1e-12, "{right} {left}");
        let parabola: Vec<f64> = x.iter().map(|v| 7.0 - (v - 2.3) * (v - 2.3)).collect();
        let (place, height) = peak(&x, &parabola).unwrap();
        assert!((place - 2.3).abs() < 1e-12 && (height - 7.0).abs() < 1e-12);
        assert_eq!(peak(&x, &[5.0, 4.0, 3.0, 2.0, 1.0]), None);
        assert_eq!(peak(&x, &[1.0, 2.0, 3.0, 4.0, 5.0]), None);
    }

    /// A current whose gm is the parabola `top - bend (v - centre)^2`, with the tangent of the
    /// current at its peak crossing zero at `intercept`.
    fn bent(x: &[f64], centre: f64, top: f64, bend: f64, intercept: f64) -> Vec<f64> {
        x.iter().map(|v| top * (centre - intercept) + top * (v - centre) - bend * (v - centre).powi(3) / 3.0).collect()
    }

    #[test]
    fn a_peak_one_step_inside_either_end_is_a_value_and_one_on_the_end_is_not() {
        let x = grid(41, 0.005);
        let last = x[40];
        for centre in [x[1], 0.0075, 0.01, last - 0.0125, last - 0.0075, x[39]] {
            let current = bent(&x, centre, 2e-5, 4e-3, -0.2);
            let Ok((threshold, height)) = tangent(&x, &current, 0.005, WINDOW).unwrap() else { panic!("{centre}: no peak") };
            assert!((threshold + 0.2).abs() < 1e-12 && (height - 2e-5).abs() < 1e-15, "{centre}: {threshold} {height}");
        }
        for centre in [0.0, last] {
            let current = bent(&x, centre, 2e-5, 4e-3, -0.2);
            assert_eq!(tangent(&x, &current, 0.005, WINDOW).unwrap(), Err(Failure::PeakAtEdge), "{centre}");
        }
    }

    // DEFINITIONS

    /// An exponential below `vt` at 80 mV/decade that turns into a linear rise above it.
    fn curve_values(x: &[f64], vt: f64) -> Vec<f64> {
        let a = 0.08 / std::f64::consts::LN_10;
        x.iter().map(|v| 1e-6 * a * (1.0 + ((v - vt) / a).exp()).ln()).collect()
    }

    fn figure(figures: &[Figure], definition: Definition) -> Result<f64, Failure> {
        figures.iter().find(|(d, _)| *d == definition).unwrap().1
    }

    #[test]
    fn the_least_positive_slope_in_both_orders() {
        // two steep stretches: the later one is steeper in the first curve and less steep in the
        // second, and Vth_sl follows the steeper of the two
        let x = grid(361, 0.005);
        for (first, second, after) in [(0.12, 0.07, true), (0.07, 0.12, false)] {
            let current: Vec<f64> = x
                .iter()
                .map(|&v| {
                    let low = 1e-12 * (1.0 + (v.min(0.4) / first * std::f64::consts::LN_10).exp());
                    let high = 1e-12 * ((v - 0.6) / second * std::f64::consts::LN_10).exp() * 1e4;
                    (low + high) / (1.0 + high / 1e-4)
                })
                .collect();
            let curve = Curve { vg: &x, current: &current, w: 1.0, l: 1.0, low_vd: true };
            let found = figure(&extract(&curve, Settings::default()).unwrap(), Definition::Slope(0.4)).unwrap();
            assert_eq!(found > 0.6, after, "{first} {second}: {found}");
        }
    }

    #[test]
    fn constant_currents_need_an_upward_crossing() {
        let x = grid(361, 0.005);
        let current = curve_values(&x, 0.5);
        let curve = Curve { vg: &x, current: &current, w: 2.0, l: 0.5, low_vd: false };
        let figures = extract(&curve, Settings::default()).unwrap();
        let cw = figure(&figures, Definition::ConstantWidth).unwrap();
        let target = 2e-7;
        let exact = 0.5 + (0.08 / std::f64::consts::LN_10) * ((target / (1e-6 * 0.08 / std::f64::consts::LN_10)).exp() - 1.0).ln();
        assert!((cw - exact).abs() < 1e-6, "{cw} {exact}");
        let clw = figure(&figures, Definition::ConstantLengthWidth).unwrap();
        assert!(clw > cw);

        let high: Vec<f64> = current.iter().map(|i| i * 1e9).collect();
        let curve = Curve { vg: &x, current: &high, w: 2.0, l: 0.5, low_vd: false };
        assert_eq!(figure(&extract(&curve, Settings::default()).unwrap(), Definition::ConstantWidth), Err(Failure::NoCrossing));
    }

    #[test]
    fn a_current_that_is_not_positive_fails_where_a_logarithm_is_taken() {
        let x = grid(361, 0.005);
        let mut current = curve_values(&x, 0.5);
        current[3] = 0.0;
        let curve = Curve { vg: &x, current: &current, w: 1.0, l: 1.0, low_vd: false };
        let figures = extract(&curve, Settings::default()).unwrap();
        assert_eq!(figure(&figures, Definition::Slope(0.4)), Err(Failure::CurrentNotPositive));
        assert!(figure(&figures, Definition::ConstantWidth).is_ok());
        current[3] = -1e-12;
        let curve = Curve { vg: &x, current: &current, w: 1.0, l: 1.0, low_vd: false };
        assert_eq!(figure(&extract(&curve, Settings::default()).unwrap(), Definition::BetaMax), Err(Failure::CurrentNotPositive));
    }

    #[test]
    fn a_slope_that_never_reaches_s_th_fails() {
        let x = grid(361, 0.005);
        let current: Vec<f64> = x.iter().map(|v| 1e-12 * (v / 0.1 * std::f64::consts::LN_10).exp()).collect();
        let curve = Curve { vg: &x, current: &current, w: 1.0, l: 1.0, low_vd: true };
        let figures = extract(&curve, Settings::default()).unwrap();
        assert_eq!(figure(&figures, Definition::Slope(0.4)), Err(Failure::NeverReachesSth));
        assert_eq!(figure(&figures, Definition::GmMax), Err(Failure::PeakAtEdge));
        assert_eq!(figure(&figures, Definition::Gm), Err(Failure::PeakAtEdge));
    }

    #[test]
    fn a_garbled_curve_is_an_error() {
        let x = grid(20, 0.005);
        let current = curve_values(&x, 0.05);
        assert!(extract(&Curve { vg: &x, current: &current[..19], w: 1.0, l: 1.0, low_vd: true }, Settings::default()).is_err());
        let mut uneven = x.clone();
        uneven[7] += 0.001;
        assert!(extract(&Curve { vg: &uneven, current: &current, w: 1.0, l: 1.0, low_vd: true }, Settings::default()).is_err());
        let mut bad = current.clone();
        bad[4] = f64::NAN;
        assert!(extract(&Curve { vg: &x, current: &bad, w: 1.0, l: 1.0, low_vd: true }, Settings::default()).is_err());
        let settings = Settings { s_th: 0.3, ..Settings::default() };
        assert!(extract(&Curve { vg: &x, current: &current, w: 1.0, l: 1.0, low_vd: true }, settings).is_err());
    }

    #[test]
    fn definitions_read_back() {
        for definition in [
            Definition::Slope(0.4),
            Definition::Slope(0.2),
            Definition::ConstantWidth,
            Definition::ConstantLengthWidth,
            Definition::GmMax,
            Definition::BetaMax,
            Definition::Gm,
        ] {
            assert_eq!(Definition::parse(&definition.to_string()).unwrap(), definition);
        }
        assert!(Definition::parse("vth_sl(x)").is_err());
        assert!(Definition::parse("vth_gm").is_err());
    }

    #[test]
    fn failure_codes_read_back() {
        for failure in Failure::ALL {
            assert_eq!(Failure::parse(failure.code()).unwrap(), failure);
        }
        assert!(Failure::parse("peak-at-the-edge").is_err());
    }
}
