// Least-squares fits
#include "fit.hpp"

#include "wave.hpp"

#include <Eigen/Dense>
#include <cmath>

namespace zq {

Line fit_line(const std::vector<double>& x, const std::vector<double>& y)
{
    if (x.size() != y.size())
        throw Error("x and y differ in length");
    if (x.size() < 2)
        throw Error("a line needs at least two points");

    const auto n = static_cast<Eigen::Index>(x.size());
    Eigen::MatrixXd design(n, 2);
    Eigen::VectorXd target(n);
    for (Eigen::Index i = 0; i < n; ++i) {
        design(i, 0) = x[static_cast<std::size_t>(i)];
        design(i, 1) = 1.0;
        target(i) = y[static_cast<std::size_t>(i)];
    }

    // Reject a design without spread in x
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> solver(design);
    if (solver.rank() < 2)
        throw Error("all x values are equal");
    Eigen::Vector2d solution = solver.solve(target);

    Line line;
    line.gain = solution(0);
    line.offset = solution(1);
    line.points = x.size();
    Eigen::VectorXd residual = target - design * solution;
    line.rms_residual = std::sqrt(residual.squaredNorm() / static_cast<double>(n));
    line.max_abs_residual = residual.cwiseAbs().maxCoeff();
    return line;
}

std::vector<double> detrend(const std::vector<double>& values)
{
    std::vector<double> index(values.size());
    for (std::size_t i = 0; i < values.size(); ++i)
        index[i] = static_cast<double>(i);
    Line line = fit_line(index, values);

    std::vector<double> result(values.size());
    for (std::size_t i = 0; i < values.size(); ++i)
        result[i] = values[i] - (line.gain * index[i] + line.offset);
    return result;
}

}
